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

GridSpec baseGridSpec(bool liberateStyle, double probedSlewMax) {
  GridSpec g;
  g.slewMin = kMinTransition;
  g.loadMin = kMinOutputCap;
  g.slewMax = liberateStyle ? kLiberateMaxTransition : probedSlewMax;
  // No probed slew (--index-from skips the probe): a valid axis, which the given index points replace.
  if (g.slewMax <= g.slewMin) g.slewMax = 10 * g.slewMin;
  return g;
}

double timingError(double interpolated, double simulated, double inputSlew) {
  return std::abs(interpolated - simulated) / std::max(std::abs(simulated), 0.1 * inputSlew);
}

double energyErrorFloor(double switchedCapacitance, double vdd) {
  return 0.1 * 0.5 * switchedCapacitance * vdd * vdd;
}

double energyError(double table, double direct, double floor, double windowLeakage) {
  double beyond = std::max(0.0, std::abs(table - direct) - kEnergyPrecisionOfLeakage * windowLeakage);
  return beyond / std::max(std::abs(direct), floor);
}

double tableValue(const ArcValues& v, int kind) {
  switch (kind) {
    case 0: return v.cellRise;
    case 1: return v.cellFall;
    case 2: return v.riseTransition;
    case 3: return v.fallTransition;
    case 4: return v.disableRise;
    case 5: return v.disableFall;
    case 6: return v.risePower;
    default: return v.fallPower;
  }
}

void setTableValue(ArcValues& v, int kind, double x) {
  switch (kind) {
    case 0: v.cellRise = x; break;
    case 1: v.cellFall = x; break;
    case 2: v.riseTransition = x; break;
    case 3: v.fallTransition = x; break;
    case 4: v.disableRise = x; break;
    case 5: v.disableFall = x; break;
    case 6: v.risePower = x; break;
    default: v.fallPower = x;
  }
}

const char* tableKindName(int kind) {
  static const char* names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "disable_cell_rise", "disable_cell_fall", "rise_power", "fall_power"};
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
  if (!spec.fixedSlews.empty() && !spec.fixedLoads.empty()) {   // given index points: the table, nothing more
    g.slews = spec.fixedSlews;
    g.loads = spec.fixedLoads;
    std::vector<ArcSample> pts;
    for (double s : g.slews) for (double l : g.loads) pts.push_back({s, l});
    auto v = evaluate(pts);
    g.values.assign(g.slews.size(), std::vector<ArcValues>(g.loads.size()));
    for (size_t k = 0; k < pts.size(); ++k) g.values[k / g.loads.size()][k % g.loads.size()] = v[k];
    g.simulated = static_cast<long>(pts.size());
    return g;
  }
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
  // The worst miss of interpolating between a and b (fraction t of the way) at m.
  // Timing kinds against their slew floor; energies (with spec.vdd) against a tenth of the
  // load's C.VDD^2/2, as the checks take them.
  const int kinds = spec.vdd > 0 ? kRefinedKinds : kTableKinds;
  auto miss = [&](const ArcValues& a, const ArcValues& b, const ArcValues& m, double t, double slew, double load) {
    double w = 0;
    for (int k = 0; k < kinds; ++k) {
      double interpolated = tableValue(a, k) + t * (tableValue(b, k) - tableValue(a, k)), simulated = tableValue(m, k);
      w = std::max(w, k < kTableKinds ? timingError(interpolated, simulated, slew)
                                      : std::abs(interpolated - simulated) /
                                            std::max(std::abs(simulated), energyErrorFloor(load, spec.vdd)));
    }
    return w;
  };
  // The first, middle and last index of an axis: the lines an axis is refined along.
  auto probeLines = [](const std::vector<double>& axis) {
    std::vector<double> v = {axis.front(), axis[axis.size() / 2], axis.back()};
    v.erase(std::unique(v.begin(), v.end()), v.end());
    return v;
  };
  // Room left on an axis goes to the worst intervals first.
  auto grow = [&](std::vector<double>& axis, std::vector<std::pair<double, double>>& add) {
    std::sort(add.rbegin(), add.rend());
    bool grew = false;
    for (const auto& [m, v] : add) {
      if (std::find(axis.begin(), axis.end(), v) != axis.end()) continue;
      if (static_cast<int>(axis.size()) < spec.maxPointsPerAxis) { axis.push_back(v); grew = true; }
      else g.capped = true;
    }
    std::sort(axis.begin(), axis.end());
    return grew;
  };

  for (int round = 0; round < 64; ++round) {
    // Phase 1: each axis refined along three lines of the other (its first, middle and
    // last index): the interval midpoints on those lines, bisected where linear
    // interpolation misses by more than the target. Cheap: a few points per index.
    for (int pass = 0; pass < 64; ++pass) {
      std::vector<double> byLoad = probeLines(g.loads), bySlew = probeLines(g.slews);
      std::vector<ArcSample> batch;
      for (double l : byLoad) {
        for (double s : g.slews) batch.push_back({s, l});
        for (size_t i = 0; i + 1 < g.slews.size(); ++i) batch.push_back({mid(g.slews[i], g.slews[i + 1]), l});
      }
      for (double s : bySlew) {
        for (double l : g.loads) batch.push_back({s, l});
        for (size_t j = 0; j + 1 < g.loads.size(); ++j) batch.push_back({s, mid(g.loads[j], g.loads[j + 1])});
      }
      simulate(batch);
      std::vector<std::pair<double, double>> addSlews, addLoads;   // (miss, value)
      for (size_t i = 0; i + 1 < g.slews.size(); ++i) {
        double sm = mid(g.slews[i], g.slews[i + 1]), t = (sm - g.slews[i]) / (g.slews[i + 1] - g.slews[i]), w = 0;
        for (double l : byLoad) w = std::max(w, miss(at(g.slews[i], l), at(g.slews[i + 1], l), at(sm, l), t, sm, l));
        g.worstMidpointMiss = std::max(g.worstMidpointMiss, w);
        if (w > spec.target) addSlews.push_back({w, sm});
      }
      for (size_t j = 0; j + 1 < g.loads.size(); ++j) {
        double lm = mid(g.loads[j], g.loads[j + 1]), u = (lm - g.loads[j]) / (g.loads[j + 1] - g.loads[j]), w = 0;
        for (double s : bySlew) w = std::max(w, miss(at(s, g.loads[j]), at(s, g.loads[j + 1]), at(s, lm), u, s, lm));
        g.worstMidpointMiss = std::max(g.worstMidpointMiss, w);
        if (w > spec.target) addLoads.push_back({w, lm});
      }
      bool grewS = grow(g.slews, addSlews), grewL = grow(g.loads, addLoads);
      if (!grewS && !grewL) break;
    }
    // Phase 2: the whole table, then the 2-D midpoints of every other cell (a checkerboard)
    // against bilinear interpolation: the check that no line of phase 1 saw. Where a cell
    // misses, the midpoints of its four edges say which axis is short of an index (the one
    // whose linear interpolation misses more; both when neither misses alone, the cross
    // term); then phase 1 runs again.
    std::vector<ArcSample> batch;
    for (double s : g.slews) for (double l : g.loads) batch.push_back({s, l});
    for (size_t i = 0; i + 1 < g.slews.size(); ++i)
      for (size_t j = i % 2; j + 1 < g.loads.size(); j += 2)
        batch.push_back({mid(g.slews[i], g.slews[i + 1]), mid(g.loads[j], g.loads[j + 1])});
    simulate(batch);
    g.worstMidpointMiss = 0;
    std::vector<std::pair<size_t, size_t>> missed;
    for (size_t i = 0; i + 1 < g.slews.size(); ++i)
      for (size_t j = i % 2; j + 1 < g.loads.size(); j += 2) {
        double sm = mid(g.slews[i], g.slews[i + 1]), lm = mid(g.loads[j], g.loads[j + 1]);
        double t = (sm - g.slews[i]) / (g.slews[i + 1] - g.slews[i]), u = (lm - g.loads[j]) / (g.loads[j + 1] - g.loads[j]);
        // Bilinear: along the load on both slew lines, then along the slew.
        ArcValues a = at(g.slews[i], g.loads[j]), b = at(g.slews[i], g.loads[j + 1]);
        ArcValues c = at(g.slews[i + 1], g.loads[j]), d = at(g.slews[i + 1], g.loads[j + 1]);
        ArcValues lo = a, hi = c;
        for (int k = 0; k < kinds; ++k) {
          setTableValue(lo, k, tableValue(a, k) + u * (tableValue(b, k) - tableValue(a, k)));
          setTableValue(hi, k, tableValue(c, k) + u * (tableValue(d, k) - tableValue(c, k)));
        }
        double w = miss(lo, hi, at(sm, lm), t, sm, lm);
        g.worstMidpointMiss = std::max(g.worstMidpointMiss, w);
        if (w > spec.target) missed.push_back({i, j});
      }
    if (missed.empty()) break;
    std::vector<ArcSample> edges;
    for (auto [i, j] : missed) {
      double sm = mid(g.slews[i], g.slews[i + 1]), lm = mid(g.loads[j], g.loads[j + 1]);
      edges.insert(edges.end(), {{sm, g.loads[j]}, {sm, g.loads[j + 1]}, {g.slews[i], lm}, {g.slews[i + 1], lm}});
    }
    simulate(edges);
    std::vector<std::pair<double, double>> addSlews, addLoads;
    for (auto [i, j] : missed) {
      double sm = mid(g.slews[i], g.slews[i + 1]), lm = mid(g.loads[j], g.loads[j + 1]);
      double t = (sm - g.slews[i]) / (g.slews[i + 1] - g.slews[i]), u = (lm - g.loads[j]) / (g.loads[j + 1] - g.loads[j]);
      double alongSlew = 0, alongLoad = 0;
      for (size_t jj : {j, j + 1})
        alongSlew = std::max(alongSlew, miss(at(g.slews[i], g.loads[jj]), at(g.slews[i + 1], g.loads[jj]),
                                             at(sm, g.loads[jj]), t, sm, g.loads[jj]));
      for (size_t ii : {i, i + 1})
        alongLoad = std::max(alongLoad, miss(at(g.slews[ii], g.loads[j]), at(g.slews[ii], g.loads[j + 1]),
                                             at(g.slews[ii], lm), u, g.slews[ii], lm));
      bool both = alongSlew <= spec.target && alongLoad <= spec.target;
      if (both || alongSlew >= alongLoad) addSlews.push_back({alongSlew, sm});
      if (both || alongLoad > alongSlew) addLoads.push_back({alongLoad, lm});
    }
    bool grewS = grow(g.slews, addSlews), grewL = grow(g.loads, addLoads);
    if (!grewS && !grewL) break;
  }
  g.values.assign(g.slews.size(), std::vector<ArcValues>(g.loads.size()));
  for (size_t i = 0; i < g.slews.size(); ++i)
    for (size_t j = 0; j < g.loads.size(); ++j) g.values[i][j] = at(g.slews[i], g.loads[j]);
  return g;
}

} // namespace obleff
