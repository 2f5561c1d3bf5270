// Timing arcs of a cell, found from its function: which input moves the output,
// in which sense, under which side-input states.
#pragma once
#include "char/shunts.hpp"
#include "kit/corner.hpp"
#include "kit/function.hpp"
#include <map>
#include <string>
#include <vector>

namespace obleff {

struct TimingArc {
  std::string relatedPin;                // Liberty related_pin
  std::string pin;                       // the output
  std::string timingSense;               // positive_unate | negative_unate
  std::string timingType;                // combinational | three_state_enable | three_state_disable
  std::map<std::string, int> sideInputs; // the sensitising state simulated
  std::string when;                      // set on non-unate splits: "!B", "A0&!A1"
  // The simulated side-input state in `when` syntax, also on unate arcs ("!B" for nor2's A):
  // the internal_power group's when, since its energy holds for that state only.
  std::string sensitisingWhen;
  // Three-state arcs only: sideInputs drives the output to 1 once enabled, this to 0.
  std::map<std::string, int> sideInputsDrivenLow;
  bool enableHigh = true;                // the output drives while relatedPin is 1
  bool isThreeState() const { return timingType != "combinational"; }
  std::string name() const;              // A_to_Y, or A_to_Y__when_B for a split
};

// Every arc of the function: an input with one sensitising state gives one arc (no `when`);
// an input with several, one unate arc per state, each with its `when` (in vector order),
// whether its sense depends on the state (xnor2_1) or not (o21ai_2's B1).
std::vector<TimingArc> enumerateArcs(const CellFunction& f);

// The edge a driving cell gives at a corner, normalised (char/waveform.hpp): at each swing
// fraction of waveformFractions(), the time since the edge crosses its lower slew threshold, in
// units of the time between its slew thresholds. Empty: a linear ramp.
struct DriverWaveform {
  std::vector<double> rise, fall;
  bool empty() const { return rise.empty(); }
};

// A new corner: process section of sky130.lib.spice, supply, temperature, thresholds.
struct Corner {
  std::string process = "tt";
  double vdd = 1.8;
  double temperature = 25;
  Thresholds thresholds;
  bool liberateStyle = false;
  // gmin and the DC abstol of every deck at this corner (char/shunts.hpp): chosen once per
  // corner and library by chooseShunts; the default is what every deck ran at before.
  Shunts shunts;
  // The input edge of every arc, three-state and input-power deck and of the timed path's
  // input: the library's inv_1 output in a chain of inv_1 at fan-out 4, measured once per
  // library and corner (measureDriverWaveform); empty for corners built by hand in tests.
  DriverWaveform waveform;
  std::string name() const;              // tt_025C_0v40 (as the kit names corners)
};

} // namespace obleff
