// Planted faults for `obleff check --plant`: each is made on a copy (a Liberty model, a
// Liberty text, a netlist), never on the sources, and must be caught by a value outside
// its tolerance on its own arc.
#pragma once
#include "char/arcs.hpp"
#include "kit/netlist.hpp"
#include "liberty/model.hpp"
#include <string>

namespace obleff {

// The combinational timing group of `cell` whose cell_rise and cell_fall differ most at the
// table's middle (ratio >= minRatio), or nullptr.
TimingGroup* mostAsymmetricGroup(LibertyCell& cell, double minRatio);
// cell_rise <-> cell_fall and rise_transition <-> fall_transition of one group.
void swapRiseAndFall(TimingGroup& g);
// positive_unate <-> negative_unate.
void flipTimingSense(TimingGroup& g);
// The Liberty text with its capacitive_load_unit 1000x smaller (pf -> ff): every
// capacitance and load index now reads 1000x too small. Throws if the unit is not pf.
std::string plantCapacitanceUnit(const std::string& libertyText);
// A copy of the netlist with the length of one transistor gated by `pin` doubled (an nfet
// if there is one).
Subckt doubleOneLength(const Subckt& cell, const std::string& pin, std::string* which);
// A copy of the netlist with the stress parameters of the pfet gated by `pin` dropped
// (sa = sb = sd = 0, BSIM4's stress term off): the hvt pull-up loses the ~0.11 V of |Vth| its
// short diffusions give it.
Subckt dropOneStress(const Subckt& cell, const std::string& pin, std::string* which);

} // namespace obleff
