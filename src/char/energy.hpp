// Energy per operation of one cell at given supplies: a same-library inverter drives
// it, its own supply is integrated over one full low-high-low output cycle, its
// leakage comes from DC operating points in every static input state.
#pragma once
#include "char/arcs.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "sim/ngspice.hpp"
#include <optional>
#include <string>
#include <vector>

namespace obleff {

struct EnergyBench {
  const Subckt* dut = nullptr;
  const Subckt* driver = nullptr;     // inv_1 of the same library
  TimingArc arc;                      // the DUT arc the driver moves (first arc of the cell)
  std::string process = "tt";
  double temperature = 25;
  // gmin and abstol of every deck of the bench: chosen at the lowest supply it sweeps, where
  // the devices' currents are smallest (char/shunts.hpp).
  Shunts shunts;
  std::string load = "fo4";           // "fo4": four copies of the DUT; "20f": the reference load
  int depth = 20;                     // cycle = depth x the DUT's own mean delay ...
  double fixedCycle = 0;              // ... unless this is > 0 (s)
  double activity = 1.0;
  double settleTolerance = 0.01;      // of VDD: settled means within 1 % of the rail
};

struct StateLeakage {
  std::string state;                  // "A=0 B=1"
  double current = 0;                 // A drawn from VPWR
  double outputLevel = 0;             // V, the DC output in that state
};

struct EnergyPoint {
  double vdd = 0;
  bool switches = false;
  std::string whyNot;                 // when it does not switch
  double delayRise = 0, delayFall = 0, delay = 0;   // DUT 50 %-50 % (s), delay = mean
  double chargeFirstHalf = 0;         // C drawn from Vdut while the output rises (leakage removed)
  double chargeSecondHalf = 0;        // ... while it falls (short-circuit only)
  double edyn = 0;                    // J per low-high-low cycle
  double leakagePower = 0;            // W, averaged over every static input state
  std::vector<StateLeakage> states;
  double cycle = 0;                   // s, over which leakage is held
  double estat = 0, etot = 0;         // J
  double switchedCapacitance = 0;     // F, by AC probe at the output (independent of the integral)
  double window = 0;                  // s, integration window
  double driverRamp = 0;              // s, ideal ramp into the driver (adapted to the delay)
};

// One point per VDD; a point that does not switch is returned with switches=false
// (never a value). Throws for a simulation that fails outright, naming the deck.
// The abstol of the cycle's transient at a supply: the bench's shunt abstol below
// kArcAbstolSupply (0.6 V), char's arc abstol (1e-14 A) from there up (issue 42: the lowest
// supply's 1e-18 A stopped ngspice from 0.94 V up).
double cycleTransientAbstol(const Shunts& shunts, double vdd);

std::vector<EnergyPoint> simulateEnergy(const EnergyBench& bench, const std::vector<double>& vdds,
                                        SimContext& ctx);

// Leakage current of every static input state at each VDD (one deck). Inputs at their rails,
// or `inputOffRail` x VDD inside them (a 0 at that level, a 1 at VDD minus it).
std::vector<std::vector<StateLeakage>> simulateLeakage(const Subckt& cell, const std::string& process,
                                                       double temperature, const Shunts& shunts,
                                                       const std::vector<double>& vdds, SimContext& ctx,
                                                       double inputOffRail = 0);

} // namespace obleff

namespace obleff {

// The largest distance of a static state's DC output from its rail, as a fraction of VDD
// (states that leave the output floating are skipped): the logic-level criterion's measure.
double worstOffRail(const CellFunction& f, const std::vector<StateLeakage>& states, double vdd);

// The lowest supply on `vdds` (ascending) from which on every static state of the cell
// holds its logic level (char/levels.hpp: the criterion char's arcs check; DC operating points; states that
// leave the output floating are skipped); nullopt if none does. Logic levels fail first in
// cells whose one on-device fights a leaking stack: at hd inv_1's minimum-energy supply
// (0.202 V) hd nand3_1 with one hvt pfet on and a three-nfet stack leaking holds its high
// output at 0.148 V.
std::optional<double> logicLevelFloor(const Subckt& cell, const std::string& process, double temperature,
                                      const Shunts& shunts, const std::vector<double>& vdds, SimContext& ctx);

// A DC solution carries one current: what the supply gives, the ground takes (the inputs' gate
// current is orders below). Converged points agree within 0.5 %; ngspice's transient-op
// fallback, when it stops short of DC, left them 2x apart (hd nor2_4 extracted at 0.20 V).
constexpr double kDcCurrentBalance = 0.05;
// `floor`: the deck's Shunts::dcFloor at that VDD. Below the leakage decks' abstol Newton
// resolves no current, nor below the doubles' rounding: a difference that small is no evidence
// (hd nand3_1 extracted at -40 C, 0.12 V, abstol 1e-16 A: 1.047e-16 against 9.73e-17 A).
bool isDcSolution(double supplyCurrent, double groundCurrent, double floor);

} // namespace obleff
