#include "verify/bounds.hpp"
#include "char/characterize.hpp"
#include "char/levels.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>
#include <limits>

namespace obleff {

namespace {
constexpr double kOpen = std::numeric_limits<double>::infinity();
using K = FigureKind;
} // namespace

const char* figureKindName(FigureKind k) {
  switch (k) {
    case K::Delay: return "delay";
    case K::Transition: return "transition";
    case K::Capacitance: return "capacitance";
    case K::Energy: return "energy";
    case K::Leakage: return "leakage";
    case K::Path: return "path";
    case K::Ratio: return "ratio";
    case K::Level: return "level";
  }
  return "?";
}

FigureKind figureKindOf(const std::string& kind) {
  for (K k : {K::Delay, K::Transition, K::Capacitance, K::Energy, K::Leakage, K::Path, K::Ratio, K::Level})
    if (kind == figureKindName(k)) return k;
  // A table kind: drop a timing_type prefix (three_state_enable:cell_rise).
  std::string k = kind.substr(kind.find(':') == std::string::npos ? 0 : kind.find(':') + 1);
  if (k == "capacitance" || k == "rise_capacitance" || k == "fall_capacitance") return K::Capacitance;
  if (k == "leakage_power" || k == "cell_leakage_power") return K::Leakage;
  if (k == "rise_power" || k == "fall_power" || k == "input_rise_power" || k == "input_fall_power") return K::Energy;
  if (k == "rise_transition" || k == "fall_transition") return K::Transition;
  if (k == "cell_rise" || k == "cell_fall" || k == "disable_cell_rise" || k == "disable_cell_fall") return K::Delay;
  fail(730, "no bound knows the figure kind '{}': a new table kind needs its row in src/verify/bounds.cpp", kind);
}

const std::vector<Bound>& boundTable() {
  // Percentages as fractions. Each basis says where the number comes from.
  static const std::vector<Bound> table = {
      {BoundId::ShippedMedianPlain, "shipped_median_plain",
       "layer 1: our tables at the shipped index points against the shipped tables, kit's plain netlists", "median",
       {K::Delay, K::Transition, K::Capacitance, K::Leakage}, -kOpen, 0.25, 0, 0, "", true,
       "the issues: plain netlists carry no wiring and no junction capacitance"},
      {BoundId::ShippedMedianExtracted, "shipped_median_extracted",
       "layer 1: cells re-extracted with Magic against the shipped tables, raw", "median",
       {K::Delay, K::Transition, K::Capacitance, K::Leakage}, -kOpen, 0.10, 0, 0, "", true,
       "the issues; nothing divided out: the drive offset (ours / shipped slope of delay against load, from "
       "device models the kit does not ship) is reported beside (docs/extraction.md); hd and hdll alike"},
      {BoundId::ShippedMedianExtractedFallCapacitance, "shipped_median_extracted_fall_capacitance",
       "layer 1: extracted fall_capacitance against the shipped", "median", {K::Capacitance}, -kOpen, 0.10, 0, 1,
       "the shipped tables' median (rise - fall)/fall split", true,
       "our rise and fall capacitances are the charges of settled edges, equal by charge conservation; the shipped "
       "fall is below the shipped rise by that split"},
      {BoundId::OnGrid, "on_grid", "layer 2: a direct run at an index point against the table's own value", "worst",
       {K::Delay, K::Transition, K::Energy}, -kOpen, CharOptions{}.convergenceTolerance, 0, 0, "", true,
       "= char's convergence tolerance (char/characterize.hpp): a rerun of an index point must reproduce it"},
      {BoundId::OffGrid, "off_grid", "layer 2: a direct run off the index points against the table's interpolation",
       "worst", {K::Delay, K::Transition, K::Energy}, -kOpen, kOffGridFigure, 0, 0, "", true,
       "the issue; char's grid targets 4 % at its check points by default (kDefaultGridTarget), inside this bound, "
       "and a grid capped with a checked point past it is an error (422)"},
      {BoundId::PinCapacitance, "pin_capacitance",
       "Liberty capacitance against the input charge of direct runs, beyond the spread across sensitising states",
       "worst", {K::Capacitance}, -kOpen, 0.02, 0, 0, "", true, "measured <= 0.13 % at 1.8 V (docs/effort.md)"},
      {BoundId::Leakage, "leakage", "leakage_power per state against the DC points of direct runs", "worst",
       {K::Leakage}, -kOpen, 0.02, 0, 0, "", true, "the power issue"},
      {BoundId::Path, "path", "a timed path, OpenSTA against one ngspice run of the same chain, per input edge",
       "value", {K::Path}, -kOpen, 0.10, 0, 0, "", true, "the issue"},
      {BoundId::Sdf, "sdf", "the timed path after OpenSTA writes its SDF and reads it back", "value", {K::Path},
       -kOpen, 0.001, 0, 0, "", true, "the SDF is written with 6 digits"},
      {BoundId::ChainPower, "chain_power",
       "OpenSTA report_power of the timed chain against the supply energy of one ngspice run", "value", {K::Energy},
       -kOpen, 0.05, 0, 0, "", true,
       "the off-grid bound of the tables STA reads (measured 0.15 % hd, 0.14 % hdll at 1.8 V)"},
      {BoundId::ChargeRatio, "charge_ratio", "MEP bench: Edyn / (C VDD^2) over one full output cycle", "value",
       {K::Ratio}, 0.85, 1.40, 0, 0, "", false,
       "docs/mep.md: measured 0.976..1.265; below 0.85 charge is missing (a window that misses an edge), above "
       "1.40 the integral counts what is not switching"},
      {BoundId::EffortPlayback, "effort_playback",
       "logical effort tau (g h + p) at held-out loads against direct runs, per arc and edge", "worst", {K::Delay},
       -kOpen, 0.05, 0, 0, "", true,
       "the specification's 5 % on points no fit saw, one figure for every arc, single-stage and multi-stage alike: "
       "no class needs a wider one (issue 50: before, 2 x the arc's own training residual + 0.5 %, which grew with "
       "a worse fit; docs/effort.md)"},
      {BoundId::EffortTextbook, "effort_textbook",
       "g of a single-stage arc, per edge against inv_1's, over the textbook's from the cell's own devices", "value",
       {K::Ratio}, 0, 1.05, 0.95, 0, "1/n (n devices in the stack)", false,
       "an n-device stack is n x one device's resistance only while its devices are linear; velocity-saturated "
       "ones share VDS and the stack is no slower than one device: 1/n..1, 5 % either side for what the resistor "
       "picture leaves out (diffusion capacitance, slew); enforced from 1.2 V (the picture holds above threshold)",
       1.2},
      {BoundId::LogicLevel, "logic_level", "a resting output's distance from its rail, as a fraction of VDD", "value",
       {K::Level}, -kOpen, kLogicLevelFraction, 0, 0, "", true,
       "char/levels.hpp: the one criterion mep's floor and char's resting levels share"},
      {BoundId::VerdictBand, "verdict_band",
       "compare: abs(EDP ratio - 1) within which the answer is either library", "value", {K::Ratio}, -kOpen, 0.05, 0, 0,
       "", true, "closer than 5 % the twins' energy-delay products do not decide"},
      {BoundId::WrittenLimits, "written_limits",
       "a written Liberty read back: each output pin's max_transition and max_capacitance against the last index_1 "
       "and index_2 of its own tables; the header's thresholds and slew_derate_from_library against the library's "
       "shipped header",
       "worst", {K::Transition, K::Capacitance, K::Ratio}, -kOpen, 1e-4, 0, 0, "", true,
       "docs/char.md, \"Index grids\": the limits are the tables' last index, the thresholds the shipped header's; "
       "both sides are written with 7 digits from the same number, so 0.01 % is 1000x their rounding (issue 44: a "
       "max_capacitance 1000 times too small passed)"},
  };
  return table;
}

const Bound& boundOf(BoundId id) {
  for (const auto& b : boundTable())
    if (b.id == id) return b;
  fail(731, "internal: bound {} has no row in src/verify/bounds.cpp", static_cast<int>(id));
}

const Bound& boundNamed(const std::string& name) {
  for (const auto& b : boundTable())
    if (b.name == name) return b;
  fail(731, "no bound is named '{}' (src/verify/bounds.cpp lists them)", name);
}

bool Bound::twoSided() const { return std::isfinite(low) && std::isfinite(high); }

bool Bound::passes(double value, double ref) const {
  return std::isfinite(value) && value >= lower(ref) && value <= upper(ref);
}

bool Bound::appliesTo(FigureKind k) const {
  for (K x : kinds)
    if (x == k) return true;
  return false;
}

std::string Bound::show(double value) const {
  return percent ? fmt::format("{:.2f} %", 100 * value) : fmt::format("{:.3f}", value);
}

std::string Bound::text(std::optional<double> ref) const {
  bool scaled = lowPerReference != 0 || highPerReference != 0;
  auto side = [&](double base, double per) {
    if (per == 0) return show(base);
    std::string s = fmt::format("{} x {}", formatDouble(per), reference);
    return base == 0 ? s : show(base) + " + " + s;
  };
  std::string rule;
  if (std::isfinite(low) && std::isfinite(high)) rule = side(low, lowPerReference) + ".." + side(high, highPerReference);
  else if (std::isfinite(low)) rule = ">= " + side(low, lowPerReference);
  else rule = "<= " + side(high, highPerReference);
  if (!scaled || !ref) return rule;
  std::string resolved = std::isfinite(low) && std::isfinite(high) ? show(lower(*ref)) + ".." + show(upper(*ref))
                         : std::isfinite(low)                     ? show(lower(*ref))
                                                                  : show(upper(*ref));
  return rule + " = " + resolved;
}

const Bound& layer2Bound(const std::string& sampleKind, bool onGrid) {
  switch (figureKindOf(sampleKind)) {
    case K::Capacitance: return boundOf(BoundId::PinCapacitance);
    case K::Leakage: return boundOf(BoundId::Leakage);
    case K::Delay:
    case K::Transition:
    case K::Energy: return boundOf(onGrid ? BoundId::OnGrid : BoundId::OffGrid);
    default: break;
  }
  fail(732, "layer 2 judges table samples, not '{}'", sampleKind);
}

const Bound& layer1Bound(const std::string& kind, const std::string& netlist) {
  figureKindOf(kind);   // a kind no bound knows is an error (730), never left unbounded
  if (netlist == "plain") return boundOf(BoundId::ShippedMedianPlain);
  if (netlist != "extracted") fail(733, "layer 1: no bound for netlists '{}' (plain or extracted)", netlist);
  // The one bound wider than 10 % with extracted netlists, by a measured reason: our rise and
  // fall capacitances are the charges of settled edges, equal by charge conservation (within
  // 0.1 %), while the shipped tables' fall is below their rise by a split of their own (hd
  // median 8.73 % at tt, 11.30 % at ss -40 C, 6.62 % at ff 100 C; the landing check of
  // 2026-12-17), which no model of ours can follow: 10 % plus that split, measured each run.
  return boundOf(kind == "fall_capacitance" ? BoundId::ShippedMedianExtractedFallCapacitance
                                            : BoundId::ShippedMedianExtracted);
}

Finding judge(const Bound& b, const std::string& what, double value, double ref, const std::string& where) {
  return {what, b.passes(value, ref), b.statistic + " " + b.text(ref),
          b.show(value) + (where.empty() ? "" : " (" + where + ")")};
}

std::string boundTableMarkdown() {
  std::string md = "| bound | figure | kinds | limit | basis |\n|---|---|---|---|---|\n";
  for (const auto& b : boundTable()) {
    std::string kinds;
    for (K k : b.kinds) kinds += (kinds.empty() ? "" : ", ") + std::string(figureKindName(k));
    md += fmt::format("| {} | {} | {} | {} {} | {} |\n", b.name, b.figure, kinds, b.statistic, b.text(std::nullopt), b.basis);
  }
  return md;
}

} // namespace obleff
