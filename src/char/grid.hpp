// Adaptive index grids: start coarse (geometric); refine each axis by bisection along the
// first, middle and last line of the other (insert an index where linear interpolation
// misses the simulated interval midpoint by more than the target); then simulate the whole
// table and check the 2-D midpoints of a checkerboard of its cells against bilinear
// interpolation, bisecting both axes where one misses; until every checked midpoint is
// within the target (or an axis reaches its cap, which is reported). Costs ~1.5x the final
// table where checking every midpoint of every grid line cost ~2.9x (docs/char.md).
#pragma once
#include "char/arc_sim.hpp"
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace obleff {

// The index ends of the seed's Liberate template (its set_var min_transition,
// max_transition and min_output_cap): every char grid starts at the two low ends;
// --liberate-style ends its slews at max_transition too.
constexpr double kMinTransition = 6e-12;            // s
constexpr double kLiberateMaxTransition = 0.3e-9;   // s
constexpr double kMinOutputCap = 0.1e-15;           // F

// The midpoint miss a grid refines to unless --target says otherwise: what the landing check
// proves (`obleff check` runs char with it), under the off-grid bound of 5 % (verify/bounds.cpp).
// At 0.02 the new corner's char alone took ~2x the landing check's whole 60-minute budget on
// 2 cores (U30), so the default is the target the check can prove.
constexpr double kDefaultGridTarget = 0.04;

struct GridSpec {
  double slewMin = kMinTransition, slewMax = 1.5e-9;   // library slews (s)
  double loadMin = kMinOutputCap, loadMax = 150e-15;   // F
  int initialPoints = 3;
  int maxPointsPerAxis = 32;
  double target = kDefaultGridTarget;          // relative miss allowed at a midpoint
  // > 0: the internal energies (rise_power, fall_power) are refined too, their misses taken
  // against at least a tenth of the load's C.VDD^2/2 (energies pass through zero).
  double vdd = 0;
  // `char --index-from CORNER`: a Liberty whose table of the cell gives the index points
  // (the shipped one, to compare at its own points); then no refinement.
  std::string indexFrom;
  std::vector<double> fixedSlews, fixedLoads;  // filled per cell from indexFrom
};

struct ArcGrid {
  std::vector<double> slews, loads;
  std::vector<std::vector<ArcValues>> values;  // [slew][load]
  long simulated = 0;                          // distinct points simulated (grid + midpoints)
  double worstMidpointMiss = 0;                // of the last 2-D check
  bool capped = false;                         // an axis hit maxPointsPerAxis with misses left
};

using ArcEvaluator = std::function<std::vector<ArcValues>(const std::vector<ArcSample>&)>;

// The library-wide ends of a char run: slews from min_transition to max_transition
// (--liberate-style) or to the slew probed on the library's inv_1; loads from
// min_output_cap (their upper end is per cell: cellGrid).
GridSpec baseGridSpec(bool liberateStyle, double probedSlewMax);

ArcGrid adaptiveGrid(const GridSpec& spec, const ArcEvaluator& evaluate);
std::vector<double> geometricAxis(double lo, double hi, int n);

// The error measure of every check: |a - b| / max(|b|, 0.1 x input slew). Delays fall
// towards zero (and change sign) when the input ramp is slow against the cell; there a
// tenth of the input transition is the timing scale the error is taken against.
double timingError(double interpolated, double simulated, double inputSlew);

// The energy an edge's value is judged against (its error is |a - b| / max(|b|, this)): a
// tenth of the C.VDD^2/2 switched beside it, since energies pass through zero.
double energyErrorFloor(double switchedCapacitance, double vdd);

// How precisely an edge's energy is known: a fraction of the leakage removed over its window.
// The energy is a difference against that leakage, removed with the two states' resting
// currents, which ngspice's DC points give to its abstol (1e-16 A below 0.6 V) only: in one deck
// of hd inv_1 at 0.19 V (13 slews) they spanned 2.8e-18 of 5.5e-15 A and 3.5e-18 of 9.0e-15 A,
// hdll nor2_1's at 0.16 V 3.0e-18 of 5.1e-15 A: within +-3e-4 of their means. (The supply's charge
// itself is integrated on a capacitor, templates/arc_delay.sp, and no longer moves with the
// time steps: 1.5e-21 C across those slews.) The checks judge an energy's error beyond this.
constexpr double kEnergyPrecisionOfLeakage = 5e-4;
double energyError(double table, double direct, double floor, double windowLeakage);

// The NLDM quantities of an ArcValues by index: cell_rise, cell_fall, rise_transition,
// fall_transition, and for three-state arcs the disable delays (zero elsewhere).
constexpr int kTableKinds = 6;
// The timing kinds and, after them, rise_power and fall_power: what the grid refines on.
constexpr int kRefinedKinds = 8;
double tableValue(const ArcValues& v, int kind);
void setTableValue(ArcValues& v, int kind, double x);
const char* tableKindName(int kind);

} // namespace obleff
