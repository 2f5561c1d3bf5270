// Every bound a figure is judged by, in one table: its limits (one side or two), the kinds of
// figure it applies to, and its basis. `check`, `effort` and `compare` judge through it and
// their reports print the bound from it, never from an option or a constant of their own.
// tests/test_gates.cpp feeds each bound, on each side and for each kind, a value just past
// its limit (must fail) and one just inside (must pass), from the hand-written limits in
// tests/cases/gates/limits.txt.
#pragma once
#include <optional>
#include <string>
#include <vector>

namespace obleff {

// What a bound judges.
enum class FigureKind { Delay, Transition, Capacitance, Energy, Leakage, Path, Ratio, Level };
const char* figureKindName(FigureKind k);
// The kind of an error sample (cell_rise, rise_transition, fall_capacitance, rise_power,
// input_fall_power, leakage_power, cell_leakage_power, three_state_enable:cell_fall, ...) or a
// figure kind by its own name (path, ratio, level). An unknown kind is an error (730).
FigureKind figureKindOf(const std::string& kind);

enum class BoundId {
  ShippedMedianPlain,
  ShippedMedianExtracted,
  ShippedMedianExtractedFallCapacitance,
  OnGrid,
  OffGrid,
  PinCapacitance,
  Leakage,
  Path,
  Sdf,
  ChainPower,
  ChargeRatio,
  EffortPlayback,
  EffortTextbook,
  LogicLevel,
  VerdictBand,
  WrittenLimits,
};

// A figure passes when lower(reference) <= value <= upper(reference). The reference is
// what a bound scales with where it has one (the shipped tables' rise/fall split, 1/n of an
// n-device stack); 0 elsewhere. No bound scales with the figure's own fit (issue 50).
struct Bound {
  BoundId id;
  std::string name;            // as the report and limits.txt name it: off_grid, charge_ratio, ...
  std::string figure;          // the figure judged
  std::string statistic;       // worst | median | value
  std::vector<FigureKind> kinds;
  double low, high;            // -inf / +inf: that side is open
  double lowPerReference = 0, highPerReference = 0;
  std::string reference;       // what the reference is, when a side scales with one
  bool percent = true;         // shown as a percentage (else as a plain ratio)
  std::string basis;
  double fromVdd = 0;          // enforced at supplies from this up (0: at every supply)

  double lower(double ref = 0) const { return low + lowPerReference * ref; }
  double upper(double ref = 0) const { return high + highPerReference * ref; }
  bool twoSided() const;
  bool passes(double value, double ref = 0) const;
  bool appliesTo(FigureKind k) const;
  // The rule ("<= 5.00 %", "0.850..1.400", "<= 10.00 % + 1 x the shipped tables' median
  // (rise - fall)/fall split") and, given the reference, what it comes to (" = 18.73 %").
  std::string text(std::optional<double> ref) const;
  std::string show(double value) const;   // the value in the bound's own format
};

const std::vector<Bound>& boundTable();
const Bound& boundOf(BoundId id);
const Bound& boundNamed(const std::string& name);   // error 731 if none

// The layer-2 bound of an error sample: timing and internal-energy tables on-grid (a rerun
// of an index point) or off-grid, pin capacitance, leakage per state.
const Bound& layer2Bound(const std::string& sampleKind, bool onGrid);
// The layer-1 bound of a table kind's raw median at a shipped corner: every kind, every library,
// three-state tables included (see docs/check.md): plain netlists 25 %, extracted ones 10 %,
// extracted fall_capacitance with the shipped tables' own rise/fall split added.
const Bound& layer1Bound(const std::string& kind, const std::string& netlist);

// One judged figure as the report prints it: what, the bound applied (from the table), the
// value seen, pass or fail.
struct Finding {
  std::string what;
  bool ok = true;
  std::string bound;   // the bound applied, as text
  std::string value;   // the value seen, as text
};
// The figure judged by its bound: ok when it passes.
Finding judge(const Bound& b, const std::string& what, double value, double ref = 0, const std::string& where = "");
// The whole table as Markdown (name, figure, kinds, bound, basis), for the reports.
std::string boundTableMarkdown();

} // namespace obleff
