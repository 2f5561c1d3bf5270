// Simulation of one timing arc at many (input slew, load) points: one deck per batch,
// a ramp on the related pin (rise then fall), both output edges from one transient.
#pragma once
#include "char/arcs.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "sim/ngspice.hpp"
#include <array>
#include <string>
#include <vector>

namespace obleff {

struct ArcSample {
  double slew = 0;   // input_net_transition, library slew (s): thresholds and derate of the corner
  double load = 0;   // total_output_net_capacitance (F)
};

struct ArcValues {
  double cellRise = 0, cellFall = 0, riseTransition = 0, fallTransition = 0;  // s
  double riseCapacitance = 0, fallCapacitance = 0;   // F, of relatedPin, by charge over each edge
  // Three-state arcs only: the disable delays (output 0->Z is cell_rise, 1->Z cell_fall);
  // the fields above then hold the enable group's tables.
  double disableRise = 0, disableFall = 0;
  // Internal energy of the output's rising and falling edge (J): the supply's charge over
  // the edge times VDD, less the resting (leakage) current over the same window, less half
  // the load's C.VDD^2 on either edge (as the shipped sky130 tables). Combinational arcs.
  double risePower = 0, fallPower = 0;
  // The resting (leakage) energy removed from each edge's window (J): below 0.4 V an edge's
  // energy is a small difference against it (reported with the energies).
  double riseWindowLeakage = 0, fallWindowLeakage = 0;
  // How long after the input edge the longer of the two windows that showed both edges' energy
  // settled ends (s): the hold a point of this arc needs (learnHints).
  double energyWindow = 0;
  // The supply current resting before the rising input edge and after it (A, drawn from VPWR):
  // the leakage of the arc's two static states, as the transient's own DC points found them.
  double leakageInputLow = 0, leakageInputHigh = 0;
};

struct ArcSimSetup {
  const Subckt* cell = nullptr;
  TimingArc arc;
  Corner corner;
  bool tight = false;                // the convergence check's options (tighter reltol, trtol)
  double tmaxDivisor = 50;           // largest time step = the switching's hold / this
  double holdHint = 0;               // s; 0: a first guess from VDD (or from `known`)
  // Finished points of this arc: (slew, load, hold it needed, hold its switching needed). Delay
  // grows with slew and load, so a finished point with larger slew and load bounds a new
  // point's hold.
  std::vector<std::array<double, 4>> known;
  double holdFor(double slew, double load) const;
  // The hold of the switching alone (20 x its delay and transition), which sets the step cap:
  // a hold lengthened for an edge's energy to settle (below 0.3 V at -40 C many times the
  // switching's) must not coarsen the steps the delays and transitions are timed with.
  double switchingHoldFor(double slew, double load) const;
  double settleTolerance = 0.01;     // of VDD: the output must be this close to its rail
  std::string simOptions() const;
  static std::string defaultSimOptions(const Corner& c);
  static std::string tightSimOptions(const Corner& c);
};

// Throws naming cell, arc, point and deck when a point fails, after the retries
// with longer hold times that a slow corner needs.
std::vector<ArcValues> simulateArc(const ArcSimSetup& setup, const std::vector<ArcSample>& samples,
                                   SimContext& ctx);

// Three-state enable and disable of `setup.arc` (a three_state_enable arc) at every point:
// enable tables in cellRise..fallTransition, disable delays in disableRise/disableFall.
// Enable edges start from the output precharged to the opposite rail and released as
// the enable ramp starts (a purely capacitive load, as for combinational arcs); the
// disable edge is timed against a pull resistor of 20x the measured on-resistance.
std::vector<ArcValues> simulateThreeStateArc(const ArcSimSetup& setup, const std::vector<ArcSample>& samples,
                                             SimContext& ctx);

// The PWL of a linear input ramp: hold at `vstart` until t1, then a linear ramp to `vend` in
// `segments` equal pieces (deck parameters t1, tramp, vstart, vend). The input edge of a
// corner with a driver waveform is char/waveform.hpp's inputPwl.
std::string rampPwl(int segments = 100);

// First guess of a gate delay (FO4-like inverter, tt 25 C) at this supply: about 30 ps
// at 1.8 V and a decade more every 0.11 V below threshold. Decks start from it and
// then adapt to what they measure.
double delayEstimate(double vdd);

// After a batch: remember each point's needed hold (20x its slowest delay+transition),
// so later batches of the same arc start with a hold that needs no retry.
void learnHints(ArcSimSetup& setup, const std::vector<ArcSample>& samples, const std::vector<ArcValues>& values);

std::string sanitizeName(const std::string& s);   // [A-Za-z0-9_] only

// An edge's energy from the supply (J): VDD x (the charge over [t1, tEnd] less the resting
// currents, the start state's until tCross and the end state's after it). ngspice's source
// currents are negative while the supply delivers. *leakage: the resting energy removed.
double edgeSupplyEnergy(double vdd, double charge, double iBefore, double iAfter, double t1, double tCross,
                        double tEnd, double* leakage);

// One candidate window of an edge's energy: its end (s), the energy over it and the resting
// energy removed from it (J), and whether the hold cut it short (it ends at the hold's end).
struct EnergyWindow {
  double end = 0, energy = 0, leakage = 0;
  bool cut = false;
};
// The window ends the arc deck measures: the output's threshold crossing plus these many of its
// transitions (or the input ramp's end, if later).
constexpr int kEnergyWindowTransitions[] = {6, 24, 96, 384, 1536};
// An edge's energy is settled over a window when the next window (4x as many transitions) adds
// less than this fraction of the energy (or of its floor), beyond what the resting currents'
// own precision integrates to over the extension (kEnergyPrecisionOfLeakage).
constexpr double kEnergySettleFraction = 1e-3;
enum class Settle { Settled, NeedsLongerHold, Never };
// The first window (in order, equal ends once) after which the energy no longer moves: `chosen`
// is its index. NeedsLongerHold: the windows the decision needs end past the hold; Never: none
// of them settles.
Settle settledWindow(const std::vector<EnergyWindow>& windows, double floor, size_t* chosen);

// How well ngspice knows a current of the arc decks: abstol + reltol x |I| (their options).
// Their transient abstol is 1e-14 A from kArcAbstolSupply up, 1e-16 A below.
constexpr double kArcAbstolSupply = 0.6;   // V
double currentTolerance(double vdd, double current);

// The parameters every deck of one cell shares: corner, options, the DUT with its related
// pin on node `in`, its output on `out`, and `side` tied to the rails.
Params dutParams(const ArcSimSetup& setup, const std::map<std::string, int>& side, const std::string& label);

} // namespace obleff
