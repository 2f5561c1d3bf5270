#include "fit/mep.hpp"
#include "kit/extraction.hpp"
#include "util/error.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace obleff {

std::optional<size_t> leastEnergy(const std::vector<EnergyPoint>& pts) {
  std::optional<size_t> best;
  for (size_t i = 0; i < pts.size(); ++i)
    if (pts[i].switches && (!best || pts[i].etot < pts[*best].etot)) best = i;
  return best;
}

MepResult findMinimumEnergy(const MepSearch& s, const EnergyEvaluator& evaluate) {
  if (!(s.vddLow > 0) || !(s.vddHigh > s.vddLow))
    fail(300, "VDD range {}:{} is not a range of positive supplies", s.vddLow, s.vddHigh);
  if (!(s.resolution > 0) || !(s.coarseStep >= s.resolution))
    fail(301, "resolution {} V and coarse step {} V: need 0 < resolution <= step", s.resolution, s.coarseStep);
  // Points keyed by millivolt-rounded VDD so refinement never repeats one.
  std::map<long, EnergyPoint> all;
  auto key = [](double v) { return std::lround(v * 1e6); };
  auto run = [&](std::vector<double> vdds) {
    std::vector<double> fresh;
    for (double v : vdds)
      if (!all.count(key(v))) fresh.push_back(v);
    if (fresh.empty()) return;
    auto pts = evaluate(fresh);
    for (auto& p : pts) all[key(p.vdd)] = p;
  };
  std::vector<double> coarse;
  int n = static_cast<int>(std::floor((s.vddHigh - s.vddLow) / s.coarseStep + 1e-9));
  for (int i = 0; i <= n; ++i) coarse.push_back(s.vddLow + i * s.coarseStep);
  if (coarse.back() < s.vddHigh - 1e-9) coarse.push_back(s.vddHigh);
  run(coarse);

  auto sorted = [&] {
    std::vector<EnergyPoint> v;
    for (auto& [k, p] : all) v.push_back(p);
    return v;
  };
  auto pts = sorted();
  auto best = leastEnergy(pts);
  if (!best) fail(302, "no supply in {}:{} V switches the cell: nothing to minimise", s.vddLow, s.vddHigh);
  double lo = 0, hi = 0;
  for (int round = 0; round < 12; ++round) {
    pts = sorted();
    best = leastEnergy(pts);
    // The bracket: the nearest switching neighbours of the minimum.
    size_t b = *best;
    lo = pts[b].vdd;
    hi = pts[b].vdd;
    for (size_t i = b; i-- > 0;) if (pts[i].switches) { lo = pts[i].vdd; break; }
    for (size_t i = b + 1; i < pts.size(); ++i) if (pts[i].switches) { hi = pts[i].vdd; break; }
    if (std::max(hi - pts[b].vdd, pts[b].vdd - lo) <= s.resolution) break;
    std::vector<double> next;
    int k = std::max(2, s.pointsPerRound);
    for (int i = 1; i <= k; ++i) {
      double v = lo + (hi - lo) * i / (k + 1);
      next.push_back(std::round(v * 1e4) / 1e4);   // 0.1 mV grid: decks stay cacheable
    }
    run(next);
  }
  MepResult r;
  r.points = sorted();
  r.minimum = *leastEnergy(r.points);
  r.bracketLow = lo;
  r.bracketHigh = hi;
  // Interior: Etot is higher one coarse step either side (nearest evaluated switching point).
  // Near the lowest supply that still switches there may be no point a full step below; then
  // the lowest switching point counts if it lies at least 4 resolution steps below (a rise
  // measured there is the curve's, not the refinement's noise).
  const EnergyPoint& m = r.points[r.minimum];
  const EnergyPoint* below = nullptr;
  const EnergyPoint* above = nullptr;
  const EnergyPoint* lowestSwitching = nullptr;
  for (const auto& p : r.points) {
    if (!p.switches) continue;
    if (!lowestSwitching) lowestSwitching = &p;
    if (p.vdd <= m.vdd - s.coarseStep + 1e-9 && (!below || p.vdd > below->vdd)) below = &p;
    if (p.vdd >= m.vdd + s.coarseStep - 1e-9 && (!above || p.vdd < above->vdd)) above = &p;
  }
  if (!below && lowestSwitching && lowestSwitching->vdd <= m.vdd - 4 * s.resolution + 1e-9)
    below = lowestSwitching;
  if (below) r.riseBelow = below->etot / m.etot - 1;
  if (above) r.riseAbove = above->etot / m.etot - 1;
  r.interior = below && above && r.riseBelow > 0 && r.riseAbove > 0;
  return r;
}

} // namespace obleff

#include "util/text.hpp"
#include <filesystem>
#include <nlohmann/json.hpp>

namespace obleff {

std::string mepResultPath(const std::string& outDir, const CellLibrary& lib, const std::string& cell,
                          const std::string& process, double temperature, const std::string& netlist) {
  return fmt::format("{}/mep/{}{}{}__{}__{}_{}C.json", outDir, lib.name, netlistTag(netlist),
                     lib.devices.tag(), cell, process, formatDouble(temperature));
}

std::pair<const StoredMep::Point*, const StoredMep::Point*> chargeRatioExtremes(const std::vector<StoredMep::Point>& p) {
  if (p.empty()) fail(306, "no switching supply to judge the minimum-energy bench's charge by");
  auto [lo, hi] = std::minmax_element(p.begin(), p.end(), [](const auto& a, const auto& b) {
    return a.chargeRatio() < b.chargeRatio();
  });
  return {&*lo, &*hi};
}

StoredMep readStoredMep(const std::string& outDir, const CellLibrary& lib, const std::string& cell,
                        const std::string& process, double temperature, const std::string& netlist) {
  std::string p = mepResultPath(outDir, lib, cell, process, temperature, netlist);
  if (!std::filesystem::exists(p))
    fail(303, "no minimum-energy result for {} {} at {} {} C (looked for {}): run `obleff mep --lib {} "
              "--cell {} --process {} --temp {} --netlist {}{} --out {}` first", lib.name, cell, process,
         formatDouble(temperature), p, lib.name, cell, process, formatDouble(temperature), netlist, lib.devices.flags(),
         outDir);
  try {
    auto j = nlohmann::json::parse(readFile(p));
    StoredMep m;
    m.path = p;
    m.vdd = j.at("mep_vdd").get<double>();
    m.etot = j.at("etot").get<double>();
    m.edyn = j.at("edyn").get<double>();
    m.estat = j.at("estat").get<double>();
    m.delay = j.at("delay").get<double>();
    for (const auto& p : j.at("points"))
      m.points.push_back({p.at("vdd").get<double>(), p.at("edyn").get<double>(),
                          p.at("switched_capacitance").get<double>()});
    if (m.points.empty()) fail(305, "{}: no switching supply in the minimum-energy result; run `obleff mep` again", p);
    return m;
  } catch (const nlohmann::json::exception& e) {
    fail(304, "{}: malformed minimum-energy result ({}); run `obleff mep` again", p, e.what());
  }
}

} // namespace obleff
