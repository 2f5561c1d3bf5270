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

void refuseCappedMiss(const std::string& cell, const std::string& what, const std::string& corner, bool capped,
                      double worstCheckedMiss, const std::string& where, int maxPointsPerAxis) {
  if (capped && !(worstCheckedMiss <= kOffGridFigure))
    fail(422, "{} {} at {}: its table reached {} index points on an axis and still misses a checked point by "
                "{:.2f} % ({}; > {:.0f} %, the figure a table must meet off its index points): the cell is left out; "
                "rerun with a larger --max-points (at most 32), or leave the cell out of the list at this corner",
           cell, what, corner, maxPointsPerAxis, 100 * worstCheckedMiss, where, 100 * kOffGridFigure);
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

std::vector<double> intervalCheckPoints(double a, double b) {
  if (!(a > 0) || !(b > a)) fail(421, "interval {}..{} of an index axis is empty or not positive", a, b);
  std::vector<double> v = {std::sqrt(a * b)};
  if (b / a > kCheckSpacing) {
    v.push_back(0.5 * (a + b));
    // The powers of kCheckSpacing inside (in SI units, one lattice for every axis and arc): an
    // interval split at one of them finds its halves' lattice points already simulated.
    const double step = std::log(kCheckSpacing);
    for (long k = std::lround(std::floor(std::log(a) / step)); k <= std::lround(std::ceil(std::log(b) / step)); ++k) {
      double x = std::pow(kCheckSpacing, static_cast<double>(k));
      if (x > a * 1.01 && x < b / 1.01) v.push_back(x);
    }
  }
  std::sort(v.begin(), v.end());
  // One simulation for points within 1 % of each other: the first stays.
  std::vector<double> out;
  for (double x : v)
    if (out.empty() || x / out.back() - 1 >= 0.01) out.push_back(x);
  return out;
}

std::vector<std::pair<double, double>> cellCheckPoints(double s0, double s1, double l0, double l1) {
  std::vector<double> cs = intervalCheckPoints(s0, s1), cl = intervalCheckPoints(l0, l1);
  size_t n = std::max(cs.size(), cl.size());
  std::vector<std::pair<double, double>> v;
  for (size_t k = 0; k < n; ++k) v.push_back({cs[k * cs.size() / n], cl[k * cl.size() / n]});
  return v;
}

namespace {
// Points are keyed by rounded values so a check point and a later index are one simulation.
std::pair<long long, long long> key(double s, double l) {
  return {std::llround(std::log(s) * 1e9), std::llround(std::log(l) * 1e9)};
}
// Where an interval misses: its worst check point (the index that goes in) and that miss.
struct IntervalMiss {
  double miss = 0, at = 0;
};
void keepWorst(std::map<size_t, IntervalMiss>& m, size_t interval, double miss, double at) {
  auto it = m.find(interval);
  if (it == m.end()) m[interval] = {miss, at};
  else if (miss > it->second.miss) it->second = {miss, at};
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
  // load's C.VDD^2/2 and beyond the simulated point's own precision, as the checks take them
  // (energyError): a miss the check cannot tell from the measurement's own does not refine.
  const int kinds = spec.vdd > 0 ? kRefinedKinds : kTableKinds;
  auto miss = [&](const ArcValues& a, const ArcValues& b, const ArcValues& m, double t, double slew, double load) {
    double w = 0;
    for (int k = 0; k < kinds; ++k) {
      double interpolated = tableValue(a, k) + t * (tableValue(b, k) - tableValue(a, k)), simulated = tableValue(m, k);
      w = std::max(w, k < kTableKinds ? timingError(interpolated, simulated, slew)
                                      : energyError(interpolated, simulated, energyErrorFloor(load, spec.vdd),
                                                    k == 6 ? m.riseWindowLeakage : m.fallWindowLeakage));
    }
    return w;
  };
  // The lines an axis is refined along: the other axis's first, middle and last index as it
  // starts. Fixed, so that a line is simulated once: a middle that moved with each new index
  // cost a whole line of checks every time (kCheckSpacing's lattice is ~16 slews a line).
  auto probeLines = [](const std::vector<double>& axis) {
    std::vector<double> v = {axis.front(), axis[axis.size() / 2], axis.back()};
    v.erase(std::unique(v.begin(), v.end()), v.end());
    return v;
  };
  const std::vector<double> byLoad = probeLines(g.loads), bySlew = probeLines(g.slews);
  // The worst checked miss and where it was (what error 422 names).
  auto note = [&](double w, double s, double l) {
    if (w > g.worstCheckedMiss || std::isnan(w)) {
      g.worstCheckedMiss = w;
      g.worstCheckedSlew = s;
      g.worstCheckedLoad = l;
    }
  };
  // Phase 2 checks a cell when its lower slew and its lower load carry the same mark. Marks
  // alternate along the starting axes, and an index takes the opposite of the one below it
  // when it goes in: a checkerboard that an insertion changes only in the band it splits
  // (by rank parity, each insertion flipped half the table's cells, ~130 points a round at
  // hd inv_1, 0.19 V).
  std::map<double, bool> slewMark, loadMark;
  for (size_t i = 0; i < g.slews.size(); ++i) slewMark[g.slews[i]] = i % 2;
  for (size_t j = 0; j < g.loads.size(); ++j) loadMark[g.loads[j]] = j % 2;
  auto checked = [&](size_t i, size_t j) { return slewMark.at(g.slews[i]) == loadMark.at(g.loads[j]); };
  // Room left on an axis goes to the worst intervals first; one index per interval a round.
  auto grow = [&](std::vector<double>& axis, std::map<double, bool>& marks,
                  const std::map<size_t, IntervalMiss>& missed) {
    std::vector<std::pair<double, double>> add;
    for (const auto& [interval, w] : missed) add.push_back({w.miss, w.at});
    std::sort(add.rbegin(), add.rend());
    bool grew = false;
    for (const auto& [m, v] : add) {
      if (std::find(axis.begin(), axis.end(), v) != axis.end()) continue;
      if (static_cast<int>(axis.size()) < spec.maxPointsPerAxis) { axis.push_back(v); grew = true; }
      else g.capped = true;
    }
    std::sort(axis.begin(), axis.end());
    for (size_t k = 1; k < axis.size(); ++k)
      if (!marks.count(axis[k])) marks[axis[k]] = !marks.at(axis[k - 1]);
    return grew;
  };

  for (int round = 0; round < 64; ++round) {
    // Phase 1: each axis refined along three lines of the other (its first, middle and
    // last index): each interval's check points on those lines (intervalCheckPoints), and
    // where linear interpolation misses one by more than the target, its worst check point
    // goes in as an index. Cheap: a few points per index.
    for (int pass = 0; pass < 64; ++pass) {
      std::vector<ArcSample> batch;
      for (double l : byLoad) {
        for (double s : g.slews) batch.push_back({s, l});
        for (size_t i = 0; i + 1 < g.slews.size(); ++i)
          for (double c : intervalCheckPoints(g.slews[i], g.slews[i + 1])) batch.push_back({c, l});
      }
      for (double s : bySlew) {
        for (double l : g.loads) batch.push_back({s, l});
        for (size_t j = 0; j + 1 < g.loads.size(); ++j)
          for (double c : intervalCheckPoints(g.loads[j], g.loads[j + 1])) batch.push_back({s, c});
      }
      simulate(batch);
      g.worstCheckedMiss = 0;   // of the last pass: the lines as they stand
      std::map<size_t, IntervalMiss> slewMisses, loadMisses;
      for (size_t i = 0; i + 1 < g.slews.size(); ++i)
        for (double c : intervalCheckPoints(g.slews[i], g.slews[i + 1])) {
          double t = (c - g.slews[i]) / (g.slews[i + 1] - g.slews[i]), w = 0;
          for (double l : byLoad) {
            double wl = miss(at(g.slews[i], l), at(g.slews[i + 1], l), at(c, l), t, c, l);
            note(wl, c, l);
            w = std::max(w, wl);
          }
          if (w > spec.target) keepWorst(slewMisses, i, w, c);
        }
      for (size_t j = 0; j + 1 < g.loads.size(); ++j)
        for (double c : intervalCheckPoints(g.loads[j], g.loads[j + 1])) {
          double u = (c - g.loads[j]) / (g.loads[j + 1] - g.loads[j]), w = 0;
          for (double s : bySlew) {
            double ws = miss(at(s, g.loads[j]), at(s, g.loads[j + 1]), at(s, c), u, s, c);
            note(ws, s, c);
            w = std::max(w, ws);
          }
          if (w > spec.target) keepWorst(loadMisses, j, w, c);
        }
      bool grewS = grow(g.slews, slewMark, slewMisses), grewL = grow(g.loads, loadMark, loadMisses);
      if (!grewS && !grewL) break;
    }
    // Phase 2: the whole table, then every other cell (the marks' checkerboard) at its check points
    // (cellCheckPoints) against bilinear interpolation: what no line of phase 1 saw. Where a
    // point misses, the same point on the cell's four edges says which axis is short of an
    // index (the one whose linear interpolation misses more; both when neither misses
    // alone, the cross term); then phase 1 runs again.
    std::vector<ArcSample> batch;
    for (double s : g.slews) for (double l : g.loads) batch.push_back({s, l});
    for (size_t i = 0; i + 1 < g.slews.size(); ++i)
      for (size_t j = 0; j + 1 < g.loads.size(); ++j)
        if (checked(i, j))
          for (auto [sc, lc] : cellCheckPoints(g.slews[i], g.slews[i + 1], g.loads[j], g.loads[j + 1]))
          batch.push_back({sc, lc});
    simulate(batch);
    struct Missed { size_t i, j; double s, l; };
    std::vector<Missed> missed;
    for (size_t i = 0; i + 1 < g.slews.size(); ++i)
      for (size_t j = 0; j + 1 < g.loads.size(); ++j) {
        if (!checked(i, j)) continue;
        Missed worst{i, j, 0, 0};
        double worstMiss = 0;
        for (auto [sc, lc] : cellCheckPoints(g.slews[i], g.slews[i + 1], g.loads[j], g.loads[j + 1])) {
          double t = (sc - g.slews[i]) / (g.slews[i + 1] - g.slews[i]), u = (lc - g.loads[j]) / (g.loads[j + 1] - g.loads[j]);
          // Bilinear: along the load on both slew lines, then along the slew.
          ArcValues a = at(g.slews[i], g.loads[j]), b = at(g.slews[i], g.loads[j + 1]);
          ArcValues c = at(g.slews[i + 1], g.loads[j]), d = at(g.slews[i + 1], g.loads[j + 1]);
          ArcValues lo = a, hi = c;
          for (int k = 0; k < kinds; ++k) {
            setTableValue(lo, k, tableValue(a, k) + u * (tableValue(b, k) - tableValue(a, k)));
            setTableValue(hi, k, tableValue(c, k) + u * (tableValue(d, k) - tableValue(c, k)));
          }
          double w = miss(lo, hi, at(sc, lc), t, sc, lc);
          if (w > worstMiss) { worstMiss = w; worst.s = sc; worst.l = lc; }
        }
        note(worstMiss, worst.s, worst.l);
        if (worstMiss > spec.target) missed.push_back(worst);
      }
    if (missed.empty()) break;
    std::vector<ArcSample> edges;
    for (const auto& m : missed)
      edges.insert(edges.end(), {{m.s, g.loads[m.j]}, {m.s, g.loads[m.j + 1]}, {g.slews[m.i], m.l}, {g.slews[m.i + 1], m.l}});
    simulate(edges);
    std::map<size_t, IntervalMiss> slewMisses, loadMisses;
    for (const auto& [i, j, sc, lc] : missed) {
      double t = (sc - g.slews[i]) / (g.slews[i + 1] - g.slews[i]), u = (lc - g.loads[j]) / (g.loads[j + 1] - g.loads[j]);
      double alongSlew = 0, alongLoad = 0;
      for (size_t jj : {j, j + 1})
        alongSlew = std::max(alongSlew, miss(at(g.slews[i], g.loads[jj]), at(g.slews[i + 1], g.loads[jj]),
                                             at(sc, g.loads[jj]), t, sc, g.loads[jj]));
      for (size_t ii : {i, i + 1})
        alongLoad = std::max(alongLoad, miss(at(g.slews[ii], g.loads[j]), at(g.slews[ii], g.loads[j + 1]),
                                             at(g.slews[ii], lc), u, g.slews[ii], lc));
      bool both = alongSlew <= spec.target && alongLoad <= spec.target;
      if (both || alongSlew >= alongLoad) keepWorst(slewMisses, i, alongSlew, sc);
      if (both || alongLoad > alongSlew) keepWorst(loadMisses, j, alongLoad, lc);
    }
    bool grewS = grow(g.slews, slewMark, slewMisses), grewL = grow(g.loads, loadMark, loadMisses);
    if (!grewS && !grewL) break;
  }
  g.values.assign(g.slews.size(), std::vector<ArcValues>(g.loads.size()));
  for (size_t i = 0; i < g.slews.size(); ++i)
    for (size_t j = 0; j < g.loads.size(); ++j) g.values[i][j] = at(g.slews[i], g.loads[j]);
  return g;
}

} // namespace obleff
