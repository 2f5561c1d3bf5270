// The edge a cell's input gets at a corner (issue 45). An NLDM table indexes a slew, the time
// between the slew thresholds; the edge's shape is the characterisation's choice. Driven by a
// linear ramp of the same slew, hdll inv_1 at fan-out 4 was 8 % faster than the same stage in
// a chain of inv_1 (0.16 V: 3.18 against 3.47 ms; 1.8 V: 73.3 against 79.7 ps; a replay of the
// chain's own edge gave 3.47 ms and 79.7 ps), so a timed chain of them drifted by ~1 % a stage
// and 12 stages at hdll's minimum-energy supply missed the 10 % path bound (11.4 %). Every arc
// is therefore driven by the edge a driving cell gives: the library's inv_1 output in a chain
// of inv_1 at fan-out 4 (measureDriverWaveform), normalised to its slew thresholds and
// stretched to each slew; the check's reference bench drives its own runs with the same edge.
#pragma once
#include "char/arcs.hpp"
#include "kit/netlist.hpp"
#include "sim/ngspice.hpp"

#include <string>
#include <vector>

namespace obleff {

// The swing fractions an edge is sampled at, ascending: the breakpoints of its PWL.
const std::vector<double>& waveformFractions();

// The input edge of one library slew (s) at a corner: when it starts, crosses a fraction of its
// swing and ends. Rise and fall have their own shapes; both start at t1 and the deck's one
// `tramp` is the longer of the two. A corner without a measured waveform gives the linear
// ramp the decks drove before issue 45 (full = slew x derate / the slew thresholds' span).
struct InputEdge {
  double full = 0;                 // s, t1 to the end of the longer edge
  std::vector<double> riseAt, fallAt;   // breakpoint k at t1 + full x at[k] (0..1), at waveformFractions()[k]
  double riseEnd = 1, fallEnd = 1;      // each edge's end, in units of full
  double crossing(bool rising, double fraction) const;   // s after t1 at this swing fraction
};
InputEdge inputEdgeOf(double librarySlew, const Corner& c);

// The deck text of the edge, for templates with the parameters t1, tramp, vstart, vend:
// the PWL's points (in_ramp), the .param line of its breakpoint parameters (in_shape_params)
// and, per edge, the alterparam lines that set them before a transient's reset (in_shape).
// A linear ramp gives the PWL of 100 equal pieces and empty lines.
std::string inputPwl(const Corner& c);
std::string inputShapeParams(const Corner& c);
std::string inputShapeFor(const Corner& c, bool rising);

// The waveform of `inverter` (the library's inv_1) at the corner: a chain of four, each
// loaded by the next and three more (fan-out 4), driven by a ramp; the third stage's output,
// by then its own neighbour's edge, sampled at every fraction on each edge. Error 297: a run
// that fails or an edge that does not cross a fraction (naming the deck).
DriverWaveform measureDriverWaveform(const Subckt& inverter, const Corner& c, SimContext& ctx);

// As the Liberty header and corner.json say it: "inv_1 at fan-out 4: rise 20-80 % ...".
std::string describeWaveform(const DriverWaveform& w);

} // namespace obleff
