// Input-pin internal_power: the supply energy of an input edge that does not move the
// output (nand3_1's A while B is 0 charges the stack's internal node), one Liberty
// group per such side-input state, on a one-axis table of input_transition_time.
#pragma once
#include "char/arc_sim.hpp"
#include "char/grid.hpp"
#include <map>
#include <string>
#include <vector>

namespace obleff {

// An input toggle that leaves the output where it is (driven or floating).
struct InputToggle {
  std::string pin;                        // the toggling input (the group's pin)
  std::map<std::string, int> sideInputs;  // the other inputs, tied to the rails
  std::string when;                       // the same state in `when` syntax: "!B&C"
  bool outputFloating = false;            // a disabled three-state output
  int outputLevel = 0;                    // 0 or 1 where driven
  std::string name() const;               // A__when_nB_C
};

// Every (input, side state) of the function in which the input toggles and the output
// stays put. Cells whose every input edge moves the output (inv, buf, xnor2) have none.
std::vector<InputToggle> enumerateInputToggles(const CellFunction& f);

struct InputEnergy {
  double rise = 0, fall = 0;   // J per input edge (resting leakage over the window removed)
  double pinCharge = 0;        // C, the input source's mean charge over the two edges
  double windowLeakage = 0;    // J, the resting energy removed from the longer edge window
};



// One value per slew (library slews): the supply's energy from the edge to D after the
// ramp (D = 20 gate delays at the supply). A point whose energy has not settled (the
// windows D and 2D differ by more than 1 %) is rerun with 8x D, up to 8^6; then it is an
// error naming cell, toggle, point and deck.
// So is an output that moves by more than 10 % of VDD (the state would be sensitising).
std::vector<InputEnergy> simulateInputEnergy(const Subckt& cell, const InputToggle& toggle, const Corner& corner,
                                             const std::vector<double>& slews, SimContext& ctx);

struct InputPowerTable {
  InputToggle toggle;
  std::vector<double> slews;
  std::vector<InputEnergy> values;
  long simulated = 0;
  double worstCheckedMiss = 0;
  double worstCheckedSlew = 0;   // where it was
  bool capped = false;
};

// Adaptive slew axis (as the arcs' grid along one axis): where linear interpolation misses a
// simulated check point of an interval (intervalCheckPoints) by more than spec.target, the
// interval's worst check point goes in as an index; the miss taken against at least a tenth of
// the pin's own C.VDD^2/2 (energies pass through zero), beyond the point's own precision (as
// the check judges it, energyError); until every check point is within it or the axis has
// spec.maxPointsPerAxis.
InputPowerTable inputPowerTable(const Subckt& cell, const InputToggle& toggle, const Corner& corner,
                                const GridSpec& spec, SimContext& ctx);

} // namespace obleff
