#include "verify/limits.hpp"
#include "kit/liberty_ast.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace obleff {

namespace {
// |written / expected - 1|, infinite for a value missing or not positive.
double miss(std::optional<double> written, double expected) {
  if (!written || !(expected > 0)) return std::numeric_limits<double>::infinity();
  return std::abs(*written / expected - 1);
}
void keep(double m, const std::string& at, double* worst, std::string* where) {
  if (m > *worst || where->empty()) {
    *worst = std::max(*worst, m);
    *where = at;
  }
}
} // namespace

WrittenLimits readWrittenLimits(const std::string& libertyPath, const LibertyHeader& shipped) {
  LibertyFile f = readLibertyFile(libertyPath);
  LibertyLibrary model = libraryModel(f.library, libertyPath);
  WrittenLimits w;
  for (const auto& c : model.cells)
    for (const auto& p : c.pins) {
      if (p.direction == "input") continue;
      // The tables' ends, taken here from the tables as read (not by the writer's own code).
      double lastSlew = 0, lastLoad = 0;
      bool tables = false;
      for (const auto& t : p.timing)
        for (const auto* table : {&t.cellRise, &t.cellFall, &t.riseTransition, &t.fallTransition})
          if (*table && !(*table)->index1.empty()) {
            tables = true;
            lastSlew = std::max(lastSlew, *std::max_element((*table)->index1.begin(), (*table)->index1.end()));
            if (!(*table)->index2.empty())
              lastLoad = std::max(lastLoad, *std::max_element((*table)->index2.begin(), (*table)->index2.end()));
          }
      if (!tables) continue;
      ++w.pins;
      auto at = [&](const char* attr, std::optional<double> written, double expected, double unit, const char* u) {
        return fmt::format("{} {} {} {} against the last index {:.7g} {}", c.name, p.name, attr,
                           written ? fmt::format("{:.7g} {}", *written / unit, u) : std::string("missing"),
                           expected / unit, u);
      };
      keep(miss(p.maxTransition, lastSlew), at("max_transition", p.maxTransition, lastSlew, 1e-9, "ns"),
           &w.worstTransition, &w.transitionAt);
      keep(miss(p.maxCapacitance, lastLoad), at("max_capacitance", p.maxCapacitance, lastLoad, 1e-12, "pF"),
           &w.worstCapacitance, &w.capacitanceAt);
    }
  if (w.pins == 0) fail(488, "{}: no output pin with timing tables: nothing to read its limits against", libertyPath);
  LibertyHeader written = readLibertyHeader(f.library, shipped.library, libertyPath);
  for (const auto& name : thresholdAttributeNames()) {
    auto s = shipped.thresholds.count(name) ? shipped.thresholds.at(name) : std::nullopt;
    auto o = written.thresholds.count(name) ? written.thresholds.at(name) : std::nullopt;
    if (!s) fail(489, "{}: the shipped header has no {}: nothing to compare the written one with", shipped.file, name);
    keep(miss(o, *s), fmt::format("{} {} against the shipped {}", name, o ? fmt::format("{:g}", *o) : "missing", *s),
         &w.worstHeader, &w.headerAt);
  }
  if (!shipped.slewDerateFromLibrary)
    fail(489, "{}: the shipped header has no slew_derate_from_library", shipped.file);
  keep(miss(written.slewDerateFromLibrary, *shipped.slewDerateFromLibrary),
       fmt::format("slew_derate_from_library {} against the shipped {}",
                   written.slewDerateFromLibrary ? fmt::format("{:g}", *written.slewDerateFromLibrary) : "missing",
                   *shipped.slewDerateFromLibrary),
       &w.worstHeader, &w.headerAt);
  return w;
}

std::vector<Finding> writtenLimitsFindings(const std::string& libertyPath, const LibertyHeader& shipped,
                                           const std::string& what) {
  WrittenLimits w = readWrittenLimits(libertyPath, shipped);
  const Bound& b = boundOf(BoundId::WrittenLimits);
  return {judge(b, what + " max_transition", w.worstTransition, 0, w.transitionAt),
          judge(b, what + " max_capacitance", w.worstCapacitance, 0, w.capacitanceAt),
          judge(b, what + " header thresholds and slew_derate_from_library", w.worstHeader, 0, w.headerAt)};
}

} // namespace obleff
