#include "char/grid.hpp"
#include "util/error.hpp"

#include <algorithm>
#include <cmath>

namespace obleff {

std::vector<double> geometricAxis(double lo, double hi, int n) {
  if (!(lo > 0) || !(hi > lo) || n < 2) fail(420, "axis {}..{} with {} points is not a geometric axis", lo, hi, n);
  std::vector<double> v(n);
  for (int i = 0; i < n; ++i) v[i] = lo * std::pow(hi / lo, static_cast<double>(i) / (n - 1));
  v.back() = hi;
  return v;
}

double timingError(double interpolated, double simulated, double inputSlew) {
  return std::abs(interpolated - simulated) / std::max(std::abs(simulated), 0.1 * inputSlew);
}

double tableValue(const ArcValues& v, int kind) {
  switch (kind) {
    case 0: return v.cellRise;
    case 1: return v.cellFall;
    case 2: return v.riseTransition;
    case 3: return v.fallTransition;
    case 4: return v.disableRise;
    default: return v.disableFall;
  }
}

const char* tableKindName(int kind) {
  static const char* names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "disable_cell_rise", "disable_cell_fall"};
  return names[kind];
}

namespace {
// Midpoints in the log domain: the axes are geometric.
double mid(double a, double b) { return std::sqrt(a * b); }
// Points are keyed by rounded values so a midpoint and a later index are one simulation.
std::pair<long long, long long> key(double s, double l) {
  return {std::llround(std::log(s) * 1e9), std::llround(std::log(l) * 1e9)};
}
} // namespace

ArcGrid adaptiveGrid(const GridSpec& spec, const ArcEvaluator& evaluate) {
  ArcGrid g;
  g.slews = geometricAxis(spec.slewMin, spec.slewMax, spec.initialPoints);
  g.loads = geometricAxis(spec.loadMin, spec.loadMax, spec.initialPoints);
  std::map<std::pair<long long, long long>, ArcValues> known;
  auto simulate = [&](const std::vector<ArcSample>& pts) {
    std::vector<ArcSample> fresh;
    for (const auto& p : pts)
      if (!known.count(key(p.slew, p.load))) fresh.push_back(p);
    std::sort(fresh.begin(), fresh.end(), [](const ArcSample& a, const ArcSample& b) {
      return std::tie(a.slew, a.load) < std::tie(b.slew, b.load);
    });
    fresh.erase(std::unique(fresh.begin(), fresh.end(), [](const ArcSample& a, const ArcSample& b) {
                  return key(a.slew, a.load) == key(b.slew, b.load);
                }), fresh.end());
    if (fresh.empty()) return;
    auto vals = evaluate(fresh);
    for (size_t i = 0; i < fresh.size(); ++i) known[key(fresh[i].slew, fresh[i].load)] = vals[i];
    g.simulated += static_cast<long>(fresh.size());
  };
  auto at = [&](double s, double l) { return known.at(key(s, l)); };

  for (int round = 0; round < 64; ++round) {
    // The grid itself and every midpoint along every grid line, in one batch.
    std::vector<ArcSample> batch;
    for (double s : g.slews) for (double l : g.loads) batch.push_back({s, l});
    for (size_t i = 0; i + 1 < g.slews.size(); ++i)
      for (double l : g.loads) batch.push_back({mid(g.slews[i], g.slews[i + 1]), l});
    for (size_t j = 0; j + 1 < g.loads.size(); ++j)
      for (double s : g.slews) batch.push_back({s, mid(g.loads[j], g.loads[j + 1])});
    simulate(batch);

    // Candidate index points with the worst miss they would cure.
    std::vector<std::pair<double, double>> addSlews, addLoads;   // (miss, value)
    double worst = 0;
    for (size_t i = 0; i + 1 < g.slews.size(); ++i) {
      double sm = mid(g.slews[i], g.slews[i + 1]);
      double t = (sm - g.slews[i]) / (g.slews[i + 1] - g.slews[i]);
      double miss = 0;
      for (double l : g.loads) {
        ArcValues a = at(g.slews[i], l), b = at(g.slews[i + 1], l), m = at(sm, l);
        for (int k = 0; k < kTableKinds; ++k)
          miss = std::max(miss, timingError(tableValue(a, k) + t * (tableValue(b, k) - tableValue(a, k)),
                                            tableValue(m, k), sm));
      }
      worst = std::max(worst, miss);
      if (miss > spec.target) addSlews.push_back({miss, sm});
    }
    for (size_t j = 0; j + 1 < g.loads.size(); ++j) {
      double lm = mid(g.loads[j], g.loads[j + 1]);
      double u = (lm - g.loads[j]) / (g.loads[j + 1] - g.loads[j]);
      double miss = 0;
      for (double s : g.slews) {
        ArcValues a = at(s, g.loads[j]), b = at(s, g.loads[j + 1]), m = at(s, lm);
        for (int k = 0; k < kTableKinds; ++k)
          miss = std::max(miss, timingError(tableValue(a, k) + u * (tableValue(b, k) - tableValue(a, k)),
                                            tableValue(m, k), s));
      }
      worst = std::max(worst, miss);
      if (miss > spec.target) addLoads.push_back({miss, lm});
    }
    g.worstMidpointMiss = worst;
    if (addSlews.empty() && addLoads.empty()) break;
    // Room left on an axis goes to the worst intervals first.
    bool grew = false;
    auto grow = [&](std::vector<double>& axis, std::vector<std::pair<double, double>>& add) {
      std::sort(add.rbegin(), add.rend());
      for (const auto& [miss, v] : add) {
        if (static_cast<int>(axis.size()) < spec.maxPointsPerAxis) { axis.push_back(v); grew = true; }
        else g.capped = true;
      }
    };
    grow(g.slews, addSlews);
    grow(g.loads, addLoads);
    std::sort(g.slews.begin(), g.slews.end());
    std::sort(g.loads.begin(), g.loads.end());
    if (!grew) break;
  }
  // Make sure every index point is simulated, then fill the table.
  std::vector<ArcSample> all;
  for (double s : g.slews) for (double l : g.loads) all.push_back({s, l});
  simulate(all);
  g.values.assign(g.slews.size(), std::vector<ArcValues>(g.loads.size()));
  for (size_t i = 0; i < g.slews.size(); ++i)
    for (size_t j = 0; j < g.loads.size(); ++j) g.values[i][j] = at(g.slews[i], g.loads[j]);
  return g;
}

} // namespace obleff
