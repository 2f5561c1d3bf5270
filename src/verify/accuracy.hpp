// Proofs of what char writes: written tables against direct transistor runs at points
// the tables never used, and against the shipped tables at the shipped index points.
#pragma once
#include "char/arc_sim.hpp"
#include "liberty/model.hpp"
#include "sim/ngspice.hpp"
#include "verify/reference_netlist.hpp"
#include <map>
#include <random>
#include <string>
#include <vector>

namespace obleff {

struct ErrorSample {
  std::string cell, arc, kind;   // kind: cell_rise, ..., disable_cell_rise, capacitance
  double slew = 0, load = 0;
  double table = 0, reference = 0, error = 0;
};

struct ErrorSummary {
  size_t count = 0;
  double median = 0, p95 = 0, worst = 0;
  const ErrorSample* worstSample = nullptr;
};

// Per kind (and "all"): median, 95th percentile, worst.
std::map<std::string, ErrorSummary> summarize(const std::vector<ErrorSample>& samples);
// A text histogram of relative errors (bins in percent), one column per kind.
std::string textHistogram(const std::vector<ErrorSample>& samples, const std::vector<double>& binEdgesPercent);

// A point off an index axis (never within 1 % of an index): an interval drawn with the odds
// of its log width, then a position in it, log-uniform (`linear` false) or uniform in the index
// value (`linear` true). A reader interpolates in the index value, so a wide interval's largest
// miss can lie high in its upper part, where log-uniform draws seldom fall (issue 40: hdll
// o21ai_2 at 0.16 V, 557 ns..51.8 ms, 38.7 % at 10 ms). Error 486 for an axis with no room.
double offIndex(std::mt19937& rng, const std::vector<double>& axis, bool linear);

// Random off-grid points (offIndex on both axes, log-uniform and uniform in the index value by
// turns) simulated directly and compared with the table's bilinear interpolation.
// Which code each side shares: the timing kinds (cell_rise, cell_fall, rise_transition,
// fall_transition) and the pin capacitance of combinational arcs come from the reference
// (`reference`: the kit's CDL read by verify/reference_netlist, timed by verify/reference_arc),
// which shares no netlist or deck code with char; rise_power/fall_power, the input pins'
// internal power, leakage_power and three-state arcs still come from char's own benches on
// `cell` (char's netlist). Both sides share the arcs found from `cell`'s function, the corner
// (thresholds, shunts), the ngspice runner and the cache. A reference naming another cell than
// `written` is error 485.
std::vector<ErrorSample> offGridCheck(const LibertyCell& written, const Subckt& cell, const ReferenceCell& reference,
                                      const Corner& corner, int pointsPerArc, unsigned seed, SimContext& ctx);

// The same at index points of the tables (random ones, `pointsPerArc` of them): a
// direct run there must give the table's own value (units, axes and edges right).
std::vector<ErrorSample> onGridCheck(const LibertyCell& written, const Subckt& cell, const ReferenceCell& reference,
                                     const Corner& corner, int pointsPerArc, unsigned seed, SimContext& ctx);

// The drive of each arc's output edge, ours against the shipped: the slope of the delay
// against load (the output's drive resistance) at the shipped tables' middle slew, from
// their third load to their last, ours interpolated at the same points. Parasitics move a
// delay's intercept, not this slope: where it differs, the device models drive differently
// (kind "pull_up" from cell_rise, "pull_down" from cell_fall; table = ours, reference = shipped).
std::vector<ErrorSample> driveRatios(const LibertyCell& ours, const LibertyCell& shipped);

// Our tables (interpolated) at the shipped tables' own index points, pin capacitances, and
// leakage (compareLeakageWithShipped). Errors are relative to the shipped value (with the
// 0.1 x slew floor for delays): raw, nothing divided out.
// leakage=false leaves leakage out: the caller has found the shipped cell without any state
// and reports that as a failed check of its own.
std::vector<ErrorSample> compareWithShipped(const LibertyCell& ours, const LibertyCell& shipped, bool leakage = true);

// Leakage against the shipped: each leakage_power state (kind leakage_power, arc: the shipped
// `when`) with ours of the same logic, whatever its spelling (`!A&B`, `B&!A`, `A' B`: both
// parsed into the input assignments they hold for), and cell_leakage_power (its own kind).
// Both sides in W, each read in its own header's leakage_power_unit. Error |ours - shipped| /
// shipped. Errors: 750 a shipped state ours lacks, 751 a state of ours the shipped cell lacks,
// 752 cell_leakage_power missing on a side, 753 two states of one cell with the same logic,
// 754 a shipped value of 0 (no relative error), 756 a side with no leakage_power state at all
// (the kit's hdll ss_n40C_1v44 states none for 290 of its 324 cells, cell_leakage_power 0).
std::vector<ErrorSample> compareLeakageWithShipped(const LibertyCell& ours, const LibertyCell& shipped);

// Per kind (and "all"): the median signed error (ours - shipped) / shipped, from each sample's
// table and reference; the sign says which side is higher, which the judged |error| drops.
std::map<std::string, double> signedMedians(const std::vector<ErrorSample>& samples);

} // namespace obleff
