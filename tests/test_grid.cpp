// The adaptive grid on a known, NLDM-shaped function (no simulator): what it promises is
// checked at points it never simulated, and what it costs against the final table.
#include "char/grid.hpp"
#include "liberty/model.hpp"

#include <gtest/gtest.h>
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

TEST(Grid, OffGridErrorStaysNearTheTargetAtLessThanTwiceTheTableCost) {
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
  EXPECT_LE(g.worstMidpointMiss, spec.target);
  size_t table = g.slews.size() * g.loads.size();
  EXPECT_GE(g.slews.size(), 12u);       // the slew axis needed refining: 8 decades
  // Cost: the final table plus the checks, under 2x (every-line midpoints cost ~2.9x).
  EXPECT_LT(static_cast<double>(g.simulated), 2.0 * table) << g.simulated << " for a " << g.slews.size() << "x"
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
  EXPECT_GT(g.worstMidpointMiss, spec.target);
}
