#include "verify/planted.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>

namespace obleff {

TimingGroup* mostAsymmetricGroup(LibertyCell& cell, double minRatio) {
  TimingGroup* best = nullptr;
  double bestRatio = minRatio;
  for (auto& p : cell.pins)
    for (auto& t : p.timing) {
      if (t.timingType != "combinational" || !t.cellRise || !t.cellFall) continue;
      const TableModel& r = *t.cellRise;
      size_t i = r.index1.size() / 2, j = r.index2.size() / 2;
      double a = r.values[i][j], b = t.cellFall->values[i][j];
      if (!(a > 0) || !(b > 0)) continue;
      double ratio = std::max(a / b, b / a);
      if (ratio >= bestRatio) { bestRatio = ratio; best = &t; }
    }
  return best;
}

void swapRiseAndFall(TimingGroup& g) {
  std::swap(g.cellRise, g.cellFall);
  std::swap(g.riseTransition, g.fallTransition);
}

void flipTimingSense(TimingGroup& g) {
  g.timingSense = g.timingSense == "positive_unate" ? "negative_unate" : "positive_unate";
}

std::string plantCapacitanceUnit(const std::string& text) {
  const std::string from = "capacitive_load_unit (1, pf);", to = "capacitive_load_unit (1, ff);";
  auto at = text.find(from);
  if (at == std::string::npos) fail(700, "planted fault: the Liberty has no `{}` to replace", from);
  return text.substr(0, at) + to + text.substr(at + from.size());
}

Subckt doubleOneLength(const Subckt& cell, const std::string& pin, std::string* which) {
  // An nfet when there is one: near threshold the hvt pfets are the weak side, and a doubled
  // pfet in a stack (hdll nor2_1 at 0.233 V) leaves the output at 0.047 V instead of high,
  // which the deck reports as "no logic level" (an error) instead of a value to catch.
  Subckt s = cell;
  for (bool wantPfet : {false, true})
    for (auto& t : s.transistors)
      if (t.gate == pin && t.isPfet() == wantPfet) {
        t.l *= 2;
        if (which) *which = t.name + " (" + t.model + ") l=" + std::to_string(t.l);
        return s;
      }
  fail(701, "planted fault: {} has no transistor gated by {}", cell.name, pin);
}

Subckt dropOneStress(const Subckt& cell, const std::string& pin, std::string* which) {
  Subckt s = cell;
  for (auto& t : s.transistors)
    if (t.gate == pin && t.isPfet() && t.sa > 0) {
      if (which) *which = fmt::format("{} ({}) sa={} sb={} -> 0", t.name, t.model, formatDouble(t.sa), formatDouble(t.sb));
      t.sa = t.sb = t.sd = 0;
      return s;
    }
  fail(702, "planted fault: {} has no pfet gated by {} with stress parameters (run without --no-stress)", cell.name, pin);
}

} // namespace obleff
