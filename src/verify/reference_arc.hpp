// The check's own bench for one combinational timing arc (templates/reference_arc.sp): the
// reference side of layer 2, on the reference netlist (verify/reference_netlist.hpp), sharing
// no netlist or deck code with char's bench (char/arc_sim). Each input edge of each point is a
// transient of its own from its own DC point; the output's direction is read from its levels.
#pragma once
#include "sim/ngspice.hpp"
#include "verify/reference_netlist.hpp"
#include <map>
#include <string>
#include <vector>

namespace obleff {

struct Corner;

// One combinational arc: the related pin ramps, the output drives a capacitor, the side
// inputs are tied to the rails in the arc's sensitising state.
struct ReferenceArc {
  std::string relatedPin, pin;
  std::map<std::string, int> sideInputs;   // pin -> 0 or 1
  std::string name;                        // A_to_Y: messages and deck names
};

struct ReferencePoint {
  double slew = 0;   // input_net_transition (s), a library slew of the corner's thresholds and derate
  double load = 0;   // total_output_net_capacitance (F)
};

struct ReferenceArcValues {
  double cellRise = 0, cellFall = 0;              // s, by the output's edge
  double riseTransition = 0, fallTransition = 0;  // s, library transitions (the threshold time / derate)
  double riseCapacitance = 0, fallCapacitance = 0; // F, the related pin's charge over its rising / falling edge / VDD
};

// Every point of the arc, or an error: 477 a measurement missing (naming deck and point),
// 478 an output that does not reach its level (its value), 479 a DC point that did not
// converge, 480 an output that rests off its logic level before the edge, 481 crossings out of
// order or a non-positive value, 482 a point or thresholds that cannot be simulated, 484 a cell
// pin the arc does not place.
std::vector<ReferenceArcValues> simulateReferenceArc(const ReferenceCircuit& cell, const ReferenceArc& arc,
                                                     const Corner& corner, const std::vector<ReferencePoint>& points,
                                                     SimContext& ctx);

// The `.option` line of the reference decks at this corner.
std::string referenceSimOptions(const Corner& corner);

} // namespace obleff
