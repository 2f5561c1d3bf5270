// The adaptive grid on a known, NLDM-shaped function (no simulator): what it promises is
// checked at points it never simulated, and what it costs against the final table.
#include "char/grid.hpp"
#include "liberty/model.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "verify/accuracy.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>

using namespace obleff;

namespace {

// Delay and transition shaped like a subthreshold cell's: a step-input intrinsic part,
// linear in load, and a slew term that takes over for slow ramps (an 8-decade slew axis).
ArcValues nldmLike(double slew, double load) {
  ArcValues v;
  double drive = 2e-3 * (1 + load / 5e-15);           // s
  v.cellRise = drive + 0.35 * slew * slew / (slew + drive);
  v.cellFall = 0.6 * drive + 0.2 * slew * slew / (slew + 0.6 * drive);
  v.riseTransition = std::sqrt(drive * drive * 4 + 0.1 * slew * slew);
  v.fallTransition = std::sqrt(drive * drive * 2 + 0.05 * slew * slew);
  return v;
}

TableModel tableOf(const ArcGrid& g, int kind) {
  TableModel t;
  t.index1 = g.slews;
  t.index2 = g.loads;
  t.values.assign(g.slews.size(), std::vector<double>(g.loads.size()));
  for (size_t i = 0; i < g.slews.size(); ++i)
    for (size_t j = 0; j < g.loads.size(); ++j) t.values[i][j] = tableValue(g.values[i][j], kind);
  return t;
}

// The axes char takes at the minimum-energy corner: 6 ps to 50 ms, 0.1 to 90 fF.
GridSpec subthresholdAxes() {
  GridSpec spec;
  spec.slewMin = 6e-12;
  spec.slewMax = 0.05;
  spec.loadMin = 0.1e-15;
  spec.loadMax = 90e-15;
  return spec;
}

} // namespace

TEST(Grid, OffGridErrorStaysNearTheTargetAtLessThanThreeAndAHalfTimesTheTableCost) {
  GridSpec spec = subthresholdAxes();
  spec.target = 0.005;   // tables of the size char builds below 0.3 V (~20 x 15)
  long evaluated = 0;
  ArcGrid g = adaptiveGrid(spec, [&](const std::vector<ArcSample>& pts) {
    std::vector<ArcValues> v;
    for (const auto& p : pts) v.push_back(nldmLike(p.slew, p.load));
    evaluated += static_cast<long>(pts.size());
    return v;
  });
  EXPECT_EQ(evaluated, g.simulated);   // each point once
  EXPECT_FALSE(g.capped);
  EXPECT_LE(g.worstCheckedMiss, spec.target);
  size_t table = g.slews.size() * g.loads.size();
  EXPECT_GE(g.slews.size(), 12u);       // the slew axis needed refining: 8 decades
  // Cost: the final table plus the checks, under 3.5x here (3.08x for 16x14; log-middles alone
  // cost 1.94x for 20x14 and checked no interval's upper part, issue 40; hd inv_1 at 0.19 V:
  // 862 points for 27x12 against 672 for 23x15).
  EXPECT_LT(static_cast<double>(g.simulated), 3.5 * table) << g.simulated << " for a " << g.slews.size() << "x"
                                                           << g.loads.size() << " table";
  // Off-grid, log-uniform: the bilinear table against the function.
  std::mt19937 rng(7);
  std::uniform_real_distribution<double> u(0, 1);
  double worst = 0;
  for (int n = 0; n < 4000; ++n) {
    double s = spec.slewMin * std::pow(spec.slewMax / spec.slewMin, u(rng));
    double l = spec.loadMin * std::pow(spec.loadMax / spec.loadMin, u(rng));
    ArcValues ref = nldmLike(s, l);
    for (int k = 0; k < 4; ++k)
      worst = std::max(worst, timingError(tableOf(g, k).lookup(s, l), tableValue(ref, k), s));
  }
  // Between checked midpoints the miss can exceed the target somewhat (curvature is not
  // uniform), but stays within the 5 % off-grid bound of the landing check.
  std::printf("grid: %zux%zu table, %ld simulated (%.2fx), worst off-grid %.2f %% (target %.1f %%)\n", g.slews.size(),
              g.loads.size(), g.simulated, double(g.simulated) / table, 100 * worst, 100 * spec.target);
  EXPECT_LT(worst, 0.05) << worst;
  EXPECT_GT(worst, 0.001);   // the table is an interpolation, not the function
}

TEST(Grid, CappedAxisIsReported) {
  GridSpec spec = subthresholdAxes();
  spec.maxPointsPerAxis = 4;
  spec.target = 0.02;   // tighter than 4 points an axis can meet on this table (4 % can)
  ArcGrid g = adaptiveGrid(spec, [](const std::vector<ArcSample>& pts) {
    std::vector<ArcValues> v;
    for (const auto& p : pts) v.push_back(nldmLike(p.slew, p.load));
    return v;
  });
  EXPECT_TRUE(g.capped);
  EXPECT_LE(g.slews.size(), 4u);
  EXPECT_GT(g.worstCheckedMiss, spec.target);
}

namespace {

// Every point of every interval of both axes, at fractions of the interval taken in the log
// and in the linear index value (what a reader interpolates in), against the function.
template <typename F>
double denseWorst(const ArcGrid& g, F&& f, double* worstSlew = nullptr, double* worstLoad = nullptr) {
  auto inside = [](const std::vector<double>& axis) {
    std::vector<double> v;
    for (size_t i = 0; i + 1 < axis.size(); ++i)
      for (int k = 1; k < 10; ++k) {
        double x = k / 10.0;
        v.push_back(axis[i] * std::pow(axis[i + 1] / axis[i], x));
        v.push_back(axis[i] + x * (axis[i + 1] - axis[i]));
      }
    v.push_back(axis.back());
    return v;
  };
  std::vector<TableModel> t;
  for (int k = 0; k < 4; ++k) t.push_back(tableOf(g, k));
  double worst = 0;
  for (double s : inside(g.slews))
    for (double l : inside(g.loads)) {
      ArcValues ref = f(s, l);
      for (int k = 0; k < 4; ++k) {
        double e = timingError(t[k].lookup(s, l), tableValue(ref, k), s);
        if (e > worst) {
          worst = e;
          if (worstSlew) *worstSlew = s;
          if (worstLoad) *worstLoad = l;
        }
      }
    }
  return worst;
}

// A delay whose slew part saturates: the shape of hdll o21ai_2 A2 -> Y at 0.16 V, 0.1 fF
// (issue 40: 1.35 ms for fast inputs, 2.73 ms at 5 ms, 3.72 ms at 10 ms, 5.22 ms at 26 ms;
// about 1.35 + 4.9 (1 - exp(-s / 15 ms)) ms), its knee moved to `knee` at the least load and
// moving up the slew axis with the load, as the drive's time does.
ArcValues saturating(double slew, double load, double knee) {
  ArcValues v;
  double drive = 1.35e-3 * (1 + load / 5e-15);
  double part = 1 - std::exp(-slew / (knee * (1 + load / 5e-15)));
  v.cellRise = drive * (1 + 3.6 * part);
  v.cellFall = 0.7 * drive * (1 + 2.5 * part);
  v.riseTransition = 2 * drive * (1 + 1.5 * part);
  v.fallTransition = 1.5 * drive * (1 + 2.0 * part);
  return v;
}
// A step response overtaken by the ramp: sqrt(d^2 + (a s)^2), the knee at d / a.
ArcValues hyperbolic(double slew, double load, double knee) {
  ArcValues v;
  double drive = 2e-3 * (1 + load / 5e-15), a = 2e-3 / knee;
  v.cellRise = std::hypot(drive, a * slew);
  v.cellFall = std::hypot(0.6 * drive, 0.8 * a * slew);
  v.riseTransition = std::hypot(2 * drive, 1.2 * a * slew);
  v.fallTransition = std::hypot(1.5 * drive, a * slew);
  return v;
}
// A knee on the load axis: an output that saturates with its load past `knee` (F).
ArcValues loadKnee(double slew, double load, double knee) {
  ArcValues v;
  double base = 1e-3 + 0.2 * slew * slew / (slew + 1e-3);
  double part = 1 - std::exp(-load / knee);
  v.cellRise = base * (1 + 4 * part) + load * 1e10;
  v.cellFall = base * (1 + 3 * part) + load * 5e9;
  v.riseTransition = 2 * base * (1 + 3 * part);
  v.fallTransition = 1.5 * base * (1 + 2 * part);
  return v;
}

} // namespace

// The check points of an interval: strictly inside, ascending, neighbours (ends included) no
// more than kCheckSpacing apart, the log-middle always, the linear middle where the interval
// is wider than kCheckSpacing (issue 40's interval 557 ns..51.8 ms: the linear middle 25.9 ms,
// where a direct run missed the written table by 27.8 %).
TEST(Grid, AnIntervalIsCheckedAtItsLogMiddleAndWhereLinearInterpolationIsWorst) {
  for (auto [a, b] : {std::pair{557.475e-9, 51.7964e-3}, std::pair{1.0, 3.0}, std::pair{1.0, 4.0}, std::pair{1.0, 4.5},
                      std::pair{3.0, 5.0}, std::pair{0.1e-15, 89e-15}, std::pair{6e-12, 0.05}}) {
    auto c = intervalCheckPoints(a, b);
    ASSERT_FALSE(c.empty());
    EXPECT_TRUE(std::is_sorted(c.begin(), c.end()));
    EXPECT_GT(c.front(), a);
    EXPECT_LT(c.back(), b);
    bool logMiddle = false, linearMiddle = false;
    for (double x : c) {
      logMiddle = logMiddle || std::abs(x / std::sqrt(a * b) - 1) < 0.01;
      linearMiddle = linearMiddle || std::abs(x / (0.5 * (a + b)) - 1) < 0.01;
    }
    EXPECT_TRUE(logMiddle) << a << ".." << b;
    if (b / a > kCheckSpacing) {
      EXPECT_TRUE(linearMiddle) << a << ".." << b;
    }
    std::vector<double> withEnds = {a};
    withEnds.insert(withEnds.end(), c.begin(), c.end());
    withEnds.push_back(b);
    for (size_t k = 0; k + 1 < withEnds.size(); ++k) {
      EXPECT_LE(withEnds[k + 1] / withEnds[k], kCheckSpacing * 1.0001) << a << ".." << b;
      if (k + 2 < withEnds.size()) {
        EXPECT_GE(withEnds[k + 1] / withEnds[k], 1.01) << a << ".." << b;
      }
    }
  }
  EXPECT_EQ(intervalCheckPoints(1.5, 3.0).size(), 1u);   // a narrow interval with no power of 4 inside: its log-middle
  auto issue = intervalCheckPoints(557.475e-9, 51.7964e-3);
  EXPECT_NE(std::find_if(issue.begin(), issue.end(), [](double x) { return std::abs(x / 25.8985e-3 - 1) < 1e-4; }),
            issue.end());
  // One lattice: the halves of a split interval are checked at the whole's lattice points.
  auto left = intervalCheckPoints(557.475e-9, 1.0 / 1024), right = intervalCheckPoints(1.0 / 1024, 51.7964e-3);
  for (double x : issue)
    if (std::abs(std::log(x) / std::log(kCheckSpacing) - std::round(std::log(x) / std::log(kCheckSpacing))) < 1e-9 &&
        std::abs(x * 1024 - 1) > 0.01) {
      EXPECT_TRUE(std::count(left.begin(), left.end(), x) + std::count(right.begin(), right.end(), x) == 1) << x;
    }
  EXPECT_THROW(intervalCheckPoints(2.0, 2.0), Error);
  EXPECT_THROW(intervalCheckPoints(0.0, 2.0), Error);
  // A cell pairs its axes' points in order, so its log-middle and linear middle are both checked.
  auto cs = intervalCheckPoints(1.0, 64.0);
  auto cell = cellCheckPoints(1.0, 64.0, 1.0, 2.0);
  ASSERT_EQ(cell.size(), cs.size());
  for (size_t k = 0; k < cell.size(); ++k) {
    EXPECT_DOUBLE_EQ(cell[k].first, cs[k]);
    EXPECT_DOUBLE_EQ(cell[k].second, std::sqrt(2.0));
  }
}

// Regression (issue 40): wherever a delay's knee lies on the axis (the slew's part taking over,
// or saturating, or a knee on the load axis), every point inside the table, at any fraction of
// any interval in the log or the linear index value, is within the landing check's 5 % off-grid
// bound at the default target. Before, the grid checked log-middles only: the saturating shape
// of hdll o21ai_2 (knee near 15 ms on a 6 ps..51.8 ms axis) kept 3 slews and missed by ~37 %.
TEST(Grid, EveryPointInsideTheTableIsWithinTheOffGridBoundWhereverTheKneeLies) {
  GridSpec spec = subthresholdAxes();
  spec.slewMax = 51.7964e-3;
  ASSERT_DOUBLE_EQ(spec.target, kDefaultGridTarget);
  struct Shape { const char* name; ArcValues (*f)(double, double, double); bool onLoad; };
  const Shape shapes[] = {{"saturating", saturating, false}, {"hyperbolic", hyperbolic, false}, {"load knee", loadKnee, true}};
  double worstOfAll = 0;
  for (const auto& shape : shapes)
    for (int k = 0; k <= 9; ++k) {
      double knee = shape.onLoad ? spec.loadMin * std::pow(spec.loadMax / spec.loadMin, (k + 0.5) / 10)
                                 : 1e-10 * std::pow(spec.slewMax / 1e-10, (k + 0.5) / 10);
      auto f = [&](double s, double l) { return shape.f(s, l, knee); };
      ArcGrid g = adaptiveGrid(spec, [&](const std::vector<ArcSample>& pts) {
        std::vector<ArcValues> v;
        for (const auto& p : pts) v.push_back(f(p.slew, p.load));
        return v;
      });
      double ws = 0, wl = 0, worst = denseWorst(g, f, &ws, &wl);
      worstOfAll = std::max(worstOfAll, worst);
      EXPECT_FALSE(g.capped) << shape.name << " knee " << knee;
      EXPECT_LE(g.worstCheckedMiss, spec.target) << shape.name << " knee " << knee;
      EXPECT_LE(worst, 0.05) << shape.name << " knee " << knee << ": " << g.slews.size() << "x" << g.loads.size()
                             << ", worst at slew " << ws << ", load " << wl;
      std::printf("%-10s knee %9.3g: %2zux%2zu, %4ld simulated (%.2fx), worst inside %.2f %%\n", shape.name, knee,
                  g.slews.size(), g.loads.size(), g.simulated, double(g.simulated) / (g.slews.size() * g.loads.size()),
                  100 * worst);
    }
  EXPECT_GT(worstOfAll, 0.01);   // the tables are interpolations, not the functions
}

// The landing check's off-grid draws reach the upper part of a wide interval, where linear
// interpolation misses most (issue 40: log-uniform draws over hdll o21ai_2's slew axis 6 ps,
// 557 ns, 51.8 ms fell above 5 ms one time in ten); none lies within 1 % of an index; the same
// seed gives the same points; an axis with no room between its indices is error 486.
TEST(Grid, OffGridDrawsReachTheUpperPartOfAWideInterval) {
  const std::vector<double> axis = {6e-12, 557.475e-9, 51.7964e-3};
  std::mt19937 rng(2027);
  int high[2] = {0, 0}, low[2] = {0, 0};
  const int n = 4000;
  for (int k = 0; k < n; ++k) {
    bool linear = k % 2 == 1;
    double x = offIndex(rng, axis, linear);
    ASSERT_GT(x, axis.front());
    ASSERT_LT(x, axis.back());
    for (double a : axis) ASSERT_GE(std::abs(x / a - 1), 0.01) << x;
    high[linear] += x > 5e-3;
    low[linear] += x < 1e-9;
  }
  // Log-uniform: P(x > 5 ms) = ln(51.8 / 5) / ln(51.8 ms / 6 ps) = 0.10; uniform in the interval
  // chosen by its log width: 0.5 x (51.8 - 5) / (51.8 - 0.56) = 0.46.
  EXPECT_NEAR(high[0] / (n / 2.0), 0.10, 0.03);
  EXPECT_NEAR(high[1] / (n / 2.0), 0.46, 0.04);
  EXPECT_GT(low[0], n / 2 / 5);   // the log draws still cover the lower decades
  std::mt19937 a(5), b(5);
  for (int k = 0; k < 10; ++k) EXPECT_EQ(offIndex(a, axis, k % 2), offIndex(b, axis, k % 2));
  EXPECT_THROW(offIndex(rng, {1.0}, false), Error);
  EXPECT_THROW(offIndex(rng, {1.0, 1.015}, true), Error);
}

// A table at its cap with a checked point past the 5 % figure is left out (error 422), just past
// the figure on either side; a grid that is not capped met the target it was asked for.
TEST(Grid, ACappedTablePastTheOffGridFigureIsAnError) {
  ASSERT_DOUBLE_EQ(kOffGridFigure, 0.05);
  EXPECT_NO_THROW(refuseCappedMiss("c", "arc A_to_Y", "tt_025C_0v19", true, 0.05, "here", 32));
  EXPECT_NO_THROW(refuseCappedMiss("c", "arc A_to_Y", "tt_025C_0v19", true, 0.0499, "here", 32));
  EXPECT_NO_THROW(refuseCappedMiss("c", "arc A_to_Y", "tt_025C_0v19", false, 0.5, "here", 32));
  test::expectError([] { refuseCappedMiss("c", "arc A_to_Y", "tt_025C_0v19", true, 0.0501, "slew 1 s", 32); }, 422,
                    "arc A_to_Y at tt_025C_0v19: its table reached 32 index points on an axis and still misses a checked point by 5.01 % (slew 1 s;");
  test::expectError([] { refuseCappedMiss("c", "A when !B internal_power", "x", true, std::nan(""), "here", 32); }, 422,
                    "internal_power");
  // What char's grid gives: CappedAxisIsReported's 4-point grid misses by more than 5 %.
  GridSpec spec = subthresholdAxes();
  spec.maxPointsPerAxis = 4;
  ArcGrid g = adaptiveGrid(spec, [](const std::vector<ArcSample>& pts) {
    std::vector<ArcValues> v;
    for (const auto& p : pts) v.push_back(nldmLike(p.slew, p.load));
    return v;
  });
  ASSERT_TRUE(g.capped);
  ASSERT_GT(g.worstCheckedMiss, kOffGridFigure);
  EXPECT_GT(g.worstCheckedSlew, 0);
  EXPECT_GT(g.worstCheckedLoad, 0);
  test::expectError([&] { refuseCappedMiss("c", "arc A_to_Y", "x", g.capped, g.worstCheckedMiss, "here", 4); }, 422,
                    "4 index points");
}
