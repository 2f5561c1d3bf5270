// Adaptive index grids: start coarse (geometric); refine each axis along the first, middle
// and last line of the other (an index goes in where linear interpolation misses a check
// point of an interval by more than the target); then simulate the whole table and check a
// checkerboard of its cells at their check points against bilinear interpolation, adding an
// index on the axis that misses; until every checked point is within the target (or an axis
// reaches its cap, which is reported). Check points: intervalCheckPoints (docs/char.md).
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

// The miss at a check point a grid refines to unless --target says otherwise: what the landing check
// proves (`obleff check` runs char with it), under the off-grid bound of 5 % (verify/bounds.cpp).
// At 0.02 the new corner's char alone took ~2x the landing check's whole 60-minute budget on
// 2 cores (U30), so the default is the target the check can prove.
constexpr double kDefaultGridTarget = 0.04;

// The mission's figure for a table against direct runs at points it never used ("the worst
// error must be at most 5 %"), the landing check's off_grid bound (verify/bounds.cpp takes it
// from here). A grid that reaches its cap with a checked point missing by more is error 422,
// its cell never written (refuseCappedMiss).
constexpr double kOffGridFigure = 0.05;

struct GridSpec {
  double slewMin = kMinTransition, slewMax = 1.5e-9;   // library slews (s)
  double loadMin = kMinOutputCap, loadMax = 150e-15;   // F
  int initialPoints = 3;
  int maxPointsPerAxis = 32;
  double target = kDefaultGridTarget;          // relative miss allowed at a check point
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
  long simulated = 0;                          // distinct points simulated (grid + check points)
  double worstCheckedMiss = 0;                 // of the last round's checks (lines and cells)
  double worstCheckedSlew = 0, worstCheckedLoad = 0;   // where it was
  bool capped = false;                         // an axis hit maxPointsPerAxis with misses left
};

using ArcEvaluator = std::function<std::vector<ArcValues>(const std::vector<ArcSample>&)>;

// The library-wide ends of a char run: slews from min_transition to max_transition
// (--liberate-style) or to the slew probed on the library's inv_1; loads from
// min_output_cap (their upper end is per cell: cellGrid).
GridSpec baseGridSpec(bool liberateStyle, double probedSlewMax);

ArcGrid adaptiveGrid(const GridSpec& spec, const ArcEvaluator& evaluate);

// Error 422 when a table reached its cap (`capped`) with a checked point still missing by more
// than kOffGridFigure (`worstCheckedMiss`, at `where`): what = "arc A_to_Y" or "A when !B
// internal_power".
void refuseCappedMiss(const std::string& cell, const std::string& what, const std::string& corner, bool capped,
                      double worstCheckedMiss, const std::string& where, int maxPointsPerAxis);

// The points an interval [a, b] of an index axis is checked at (ascending, strictly inside,
// none within 1 % of another): its log-middle; where it spans more than kCheckSpacing, its
// linear middle; and every power of kCheckSpacing inside it, so that no two neighbours (the
// ends included) lie more than kCheckSpacing apart. One lattice for all intervals: an interval
// split at a lattice point finds its halves' lattice points simulated already.
// Readers interpolate linearly in the index value, so on a wide interval the largest miss can
// lie high in its upper part, far above the log-middle: hdll o21ai_2 A2 at 0.16 V, slews
// 557 ns..51.8 ms, missed a direct run by 38.7 % at 10 ms where the log-middle (0.17 ms)
// missed by 1.1 % (issue 40). A delay's knee (where the slew's part overtakes the step
// response) misses bilinear interpolation over about two decades around it (a hyperbola's
// 41 % at the knee is 34 % a factor 2 away), so checks at most 4x apart see >= ~0.8 of it.
constexpr double kCheckSpacing = 4;
std::vector<double> intervalCheckPoints(double a, double b);
// A table cell's 2-D check points: the two axes' interval check points paired by rank, each
// point of the longer list once, the shorter list's spread along it (a narrow cell: the pair of
// log-middles; a cell wide on both axes: log-middles together, linear middles together).
std::vector<std::pair<double, double>> cellCheckPoints(double s0, double s1, double l0, double l1);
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
