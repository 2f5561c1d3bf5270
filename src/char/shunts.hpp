// The simulator's shunts at a corner: gmin (ngspice's conductance across every junction),
// the DC/leakage decks' abstol, and the current below which a DC balance is no evidence.
// Chosen from the off currents of the smallest devices the cells use at that corner, then
// confirmed by count: an inverter probe moves by no more than kShuntProbeFraction one
// decade lower (docs/char.md, "Simulator shunts").
#pragma once
#include <functional>
#include <string>
#include <vector>

namespace obleff {

struct Subckt;
struct SimContext;
struct Corner;

struct Shunts {
  double gmin = 1e-15;       // S, every deck
  double dcAbstol = 1e-16;   // A, the DC (leakage, logic-level) decks
  // A: supply and ground currents closer than this are no evidence: abstol, or what the
  // doubles resolve at that VDD if more (a leakage deck sweeps VDD, so it is per VDD).
  double dcFloor(double vdd) const;
  Shunts lower() const;      // one decade lower, gmin and abstol
  std::string describe(double vdd) const;   // "gmin 1e-21 S, DC abstol 1e-21 A, DC floor 1.8e-17 A"
  bool operator==(const Shunts& o) const { return gmin == o.gmin && dcAbstol == o.dcAbstol; }
};

// Never above the values every deck ran at before the shunts were chosen per corner: warm
// corners keep them (tt 25 C 1.8 V: the smallest off current 1.5e-14 A already gives 1e-15 S).
constexpr double kGminCeiling = 1e-15;
constexpr double kDcAbstolCeiling = 1e-16;
// A shunt carries at most 1e-3 of the smallest device current at VDD: gmin moved an off nfet's
// current (tt -40 C, 0.2 V, 1.52e-18 A) by 7 % at 1e-18 S (gmin x VDD = 0.13 of it), so
// 1e-3 moves it by ~0.05 %, inside the count rule's 0.1 %.
constexpr double kGminFraction = 1e-3;
// abstol at most 1e-3 of the smallest device current: Newton then stops within 0.1 % of it.
constexpr double kDcAbstolFraction = 1e-3;
// What ngspice's doubles resolve of a terminal current, per volt of VDD: the node voltage's
// rounding (2^-52 x VDD) through a device's 50 ohm body resistors. Measured on one off device
// (terminal current against the model's own): up to 5.85e-18 A at 0.35 V (ss -40 C pfet_01v8_hvt),
// 1.7e-17 A/V; a rail carries several devices, so 3x that.
constexpr double kRoundingPerVolt = 5e-17;

// The off currents of the smallest devices (A): channel + drain junction + GIDL, each device
// off with its drain at VDD.
struct OffCurrents {
  double nfet = 0, pfet = 0;
};

// The decade at or below x (x > 0): 3.2e-19 -> 1e-19, 1e-19 -> 1e-19.
double decadeAtOrBelow(double x);

// The rule from currents: gmin = the decade at or below kGminFraction x Imin / VDD, abstol the
// decade at or below kDcAbstolFraction x Imin, each capped at its ceiling. Imin = the smaller off current. Throws for a current <= 0.
Shunts shuntsFromCurrents(const OffCurrents& i, double vdd);

// One deck (templates/off_current.sp) at the corner: process, temperature, VDD.
OffCurrents measureOffCurrents(const std::string& process, double temperature, double vdd, SimContext& ctx);

// What the count rule compares: named values, each a current (judged beside the floor) or not.
struct ProbeValue {
  std::string name;          // "leakage A=0", "cell_rise"
  double value = 0;
  bool isCurrent = false;
};
using ProbeValues = std::vector<ProbeValue>;

// The count rule's stated fraction: the 1e-15 against 1e-18 S runs of inv_1 at ss -40 C
// 0.35 V moved transitions by 12-14 %, 1e-16 by 1.2 %, 1e-17 by 0.1 %, 1e-18 against 1e-21
// by under 0.01 % (so 0.1 % is ten times what two good settings differ by).
constexpr double kShuntProbeFraction = 1e-3;
constexpr int kShuntProbeSteps = 3;   // decades the count rule may step down

// The largest move between two probes (a fraction of the larger value; a current's move less
// the floor) and the name of the value that made it. Probes name the same values in order.
struct ProbeMove {
  double worst = 0;
  std::string name;
  double a = 0, b = 0;
};
ProbeMove probeMove(const ProbeValues& at, const ProbeValues& lower, double floor);
bool probeMoved(const ProbeMove& m);   // worst > kShuntProbeFraction

// The count rule: from `start`, compare the probe with one decade lower; while some value moves
// by more than kShuntProbeFraction, step down and compare again, at most kShuntProbeSteps
// times; then an error naming the corner and the values.
// Currents are judged beside the DC floor at `vdd`, the corner's.
Shunts settleShunts(const Shunts& start, const std::function<ProbeValues(const Shunts&)>& probe,
                    const std::string& cornerName, double vdd, int* probesRun = nullptr);

// The inverter probe at a corner: leakage in both input states and one arc point (slew = a gate
// delay at VDD, 4 fF): cell_rise, cell_fall, rise_transition, fall_transition. The arc point only
// where the inverter holds its logic levels (a warning says so otherwise): no arc is timed below.
ProbeValues inverterProbe(const Subckt& inv, const Corner& corner, const Shunts& s, SimContext& ctx);

// Both rules at a corner (corner.shunts is ignored): the currents' rule, then the count rule
// with the library's inv_1. What char, mep, compare, effort and check call.
Shunts chooseShunts(const Subckt& inv, const Corner& corner, SimContext& ctx);

} // namespace obleff
