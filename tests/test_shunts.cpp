// The simulator's shunts (char/shunts.hpp): the rule from the devices' currents, the count rule,
// and at a cold corner near its floor a table that holds a decade and two decades lower.
#include "char/arc_sim.hpp"
#include "char/energy.hpp"
#include "char/fo4_point.hpp"
#include "char/characterize.hpp"
#include "char/shunts.hpp"
#include "kit/corner.hpp"
#include "kit/netlist.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"

#include <gtest/gtest.h>
#include <chrono>
#include <cmath>
#include <cstdio>

namespace obleff {
namespace {

// Off currents whose rule lands at x x (1 + e): the smaller one decides.
OffCurrents currentsFor(double imin) { return {imin, 10 * imin}; }

TEST(Shunts, DecadeAtOrBelowKeepsAnExactDecadeAndRoundsDownOtherwise) {
  EXPECT_DOUBLE_EQ(decadeAtOrBelow(1e-19), 1e-19);
  EXPECT_DOUBLE_EQ(decadeAtOrBelow(1e-21), 1e-21);
  EXPECT_DOUBLE_EQ(decadeAtOrBelow(1.001e-20), 1e-20);
  EXPECT_DOUBLE_EQ(decadeAtOrBelow(0.999e-20), 1e-21);
  EXPECT_DOUBLE_EQ(decadeAtOrBelow(9.99e-16), 1e-16);
  EXPECT_THROW(decadeAtOrBelow(0), Error);
}

TEST(Shunts, GminIsTheDecadeBelowTheCurrentRule) {
  const double vdd = 0.2;
  // kGminFraction x Imin / VDD just above and just below 1e-20 S.
  double at = 1e-20 * vdd / kGminFraction;
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 1.001), vdd).gmin, 1e-20);
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at), vdd).gmin, 1e-20);
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 0.999), vdd).gmin, 1e-21);
  // The supply divides: the same current at twice the supply is half the conductance.
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 1.001), 2 * vdd).gmin, 1e-21);
}

TEST(Shunts, GminNeverRisesAboveTheFormerFixedValue) {
  const double vdd = 1.8;
  double at = kGminCeiling * vdd / kGminFraction;
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 0.999), vdd).gmin, kGminCeiling / 10);   // just below: the rule
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 1.001), vdd).gmin, kGminCeiling);        // just past: the rule
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 10.01), vdd).gmin, kGminCeiling);        // a decade past: capped
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(1e-6), vdd).gmin, kGminCeiling);
}

TEST(Shunts, DcAbstolIsTheDecadeBelowTheCurrentRule) {
  double at = 1e-22 / kDcAbstolFraction;
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 1.001), 0.35).dcAbstol, 1e-22);
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 0.999), 0.35).dcAbstol, 1e-23);
  // Independent of the supply.
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 1.001), 1.8).dcAbstol, 1e-22);
}

TEST(Shunts, DcAbstolNeverRisesAboveTheFormerFixedValue) {
  double at = kDcAbstolCeiling / kDcAbstolFraction;
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 0.999), 1.8).dcAbstol, kDcAbstolCeiling / 10);
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 1.001), 1.8).dcAbstol, kDcAbstolCeiling);
  EXPECT_DOUBLE_EQ(shuntsFromCurrents(currentsFor(at * 10.01), 1.8).dcAbstol, kDcAbstolCeiling);
}

TEST(Shunts, TheSmallerOffCurrentDecides) {
  // tt -40 C, 0.2 V, as this project's off-current deck measured: nfet 1.36e-18 A, pfet 8.3e-19 A.
  Shunts a = shuntsFromCurrents({1.36e-18, 8.3e-19}, 0.2), b = shuntsFromCurrents({8.3e-19, 1.36e-18}, 0.2);
  EXPECT_EQ(a, b);
  EXPECT_DOUBLE_EQ(a.gmin, 1e-21);        // 1e-3 x 8.3e-19 / 0.2 = 4.2e-21
  EXPECT_DOUBLE_EQ(a.dcAbstol, 1e-22);    // 1e-3 x 8.3e-19
  EXPECT_THROW(shuntsFromCurrents({0, 1e-18}, 0.2), Error);
  EXPECT_THROW(shuntsFromCurrents({1e-18, -1e-18}, 0.2), Error);
}

TEST(Shunts, LowerIsOneDecadeOfBoth) {
  Shunts s{1e-19, 1e-20};
  EXPECT_DOUBLE_EQ(s.lower().gmin, 1e-20);
  EXPECT_DOUBLE_EQ(s.lower().dcAbstol, 1e-21);
}

// --- the count rule, on synthetic probes (no simulator) ---

ProbeValues probeOf(double delay, double leak) {
  return {{"leakage A=0", leak, true}, {"cell_rise", delay, false}, {"rise_transition", 2 * delay, false}};
}

TEST(Shunts, AValueMovingJustPastTheFractionCountsAsAMove) {
  const double d = 1e-6;
  EXPECT_FALSE(probeMoved(probeMove(probeOf(d, 1e-15), probeOf(d * (1 - 0.999 * kShuntProbeFraction), 1e-15), 0)));
  EXPECT_TRUE(probeMoved(probeMove(probeOf(d, 1e-15), probeOf(d * (1 - 1.001 * kShuntProbeFraction), 1e-15), 0)));
  ProbeMove m = probeMove(probeOf(d, 1e-15), probeOf(d * 1.01, 1e-15), 0);
  EXPECT_EQ(m.name, "cell_rise");
  EXPECT_NEAR(m.worst, 0.01 / 1.01, 1e-12);
}

TEST(Shunts, ACurrentMovesOnlyByWhatLiesAboveTheFloor) {
  const double d = 1e-6, leak = 1e-17, floor = 5e-18;
  // A 40 % change that is all rounding (below the floor) is no move ...
  EXPECT_FALSE(probeMoved(probeMove(probeOf(d, leak), probeOf(d, leak + 0.999 * floor), floor)));
  // ... one past the floor by more than the fraction of the value is.
  double past = floor + 1.01 * kShuntProbeFraction * (leak + floor * 1.1);
  EXPECT_TRUE(probeMoved(probeMove(probeOf(d, leak), probeOf(d, leak + past), floor)));
}

// A synthetic corner: each decade of gmin moves the delay by `effect` x gmin / 1e-18.
struct SyntheticCorner {
  double effect;
  int calls = 0;
  ProbeValues operator()(const Shunts& s) {
    ++calls;
    return probeOf(1e-6 * (1 + effect * s.gmin / 1e-18), 1e-15);
  }
};

TEST(Shunts, CountRuleKeepsTheRulesShuntsWhenADecadeLowerAgrees) {
  SyntheticCorner c{1e-5};   // 1e-18 S moves the delay by 1e-5
  int runs = 0;
  Shunts s = settleShunts({1e-18, 1e-19}, std::ref(c), "synthetic", 0.35, &runs);
  EXPECT_DOUBLE_EQ(s.gmin, 1e-18);
  EXPECT_EQ(runs, 2);
}

TEST(Shunts, CountRuleStepsDownUntilADecadeLowerAgrees) {
  SyntheticCorner c{0.2};    // 1e-18 S: 20 %, 1e-19 S: 2 %, 1e-20 S: 0.2 %, 1e-21 S: 0.02 %
  int runs = 0;
  Shunts s = settleShunts({1e-18, 1e-19}, std::ref(c), "synthetic", 0.35, &runs);
  // 1e-20 against 1e-21 moves by ~0.18 %: one more step; 1e-21 against 1e-22 by 0.018 %.
  EXPECT_DOUBLE_EQ(s.gmin, 1e-21);
  EXPECT_DOUBLE_EQ(s.dcAbstol, 1e-22);
  EXPECT_EQ(runs, 5);
}

TEST(Shunts, CountRuleFailsNamingTheCornerAfterItsSteps) {
  SyntheticCorner c{1e4};    // never settles within the steps
  try {
    settleShunts({1e-18, 1e-19}, std::ref(c), "ss_n40C_0v35", 0.35);
    FAIL() << "expected error 292";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 292);
    std::string w = e.what();
    EXPECT_NE(w.find("ss_n40C_0v35"), std::string::npos) << w;
    EXPECT_NE(w.find("cell_rise"), std::string::npos) << w;
  }
  EXPECT_EQ(c.calls, kShuntProbeSteps + 2);
}

// --- real runs ---

Corner coldCorner() {
  Corner c;
  c.process = "ss";
  c.temperature = -40;
  c.vdd = 0.35;
  c.thresholds = libraryThresholds(test::kit().library("hd"));
  return c;
}

// At ss -40 C 0.35 V (near hd's floor there) the chosen shunts give hd inv_1's table (2 slews x
// 2 loads) and its leakage per state as a decade and two decades lower do, within the count
// rule's fraction (leakage beside the floor); and cold shunts lie below those at tt 25 C 1.8 V.
TEST(ShuntsReal, ColdCornerTableHoldsADecadeAndTwoDecadesLower) {
  test::SimFixture fx("shunts_cold");
  const CellLibrary& hd = test::kit().library("hd");
  const Subckt& inv = libraryNetlist(hd).cell(hd.fullCellName("inv_1"));
  Corner cold = coldCorner();
  auto t0 = std::chrono::steady_clock::now();
  OffCurrents i = measureOffCurrents(cold.process, cold.temperature, cold.vdd, fx.ctx);
  double tCurrents = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  cold.shunts = chooseShunts(inv, cold, fx.ctx);
  double tChoice = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::printf("ss -40 C 0.35 V: off nfet %.3g A, pfet %.3g A (%.1f s); chosen %s (%.1f s in all)\n", i.nfet, i.pfet,
              tCurrents, cold.shunts.describe(cold.vdd).c_str(), tChoice);

  Corner warm;
  warm.thresholds = cold.thresholds;
  warm.shunts = chooseShunts(inv, warm, fx.ctx);
  std::printf("tt 25 C 1.8 V: chosen %s\n", warm.shunts.describe(warm.vdd).c_str());
  EXPECT_LT(cold.shunts.gmin, warm.shunts.gmin);

  // The table's corners: a gate delay's slew and ten times it, 1 fF and 16 fF.
  double slew = delayEstimate(cold.vdd);
  std::vector<ArcSample> table = {{slew, 1e-15}, {slew, 16e-15}, {10 * slew, 1e-15}, {10 * slew, 16e-15}};
  auto run = [&](const Shunts& s) {
    Corner c = cold;
    c.shunts = s;
    ProbeValues r;
    auto v = simulateArc(inverterArc(inv, c), table, fx.ctx);
    for (size_t k = 0; k < v.size(); ++k) {
      std::string at = fmt::format(" {}", k);
      r.push_back({"cell_rise" + at, v[k].cellRise, false});
      r.push_back({"cell_fall" + at, v[k].cellFall, false});
      r.push_back({"rise_transition" + at, v[k].riseTransition, false});
      r.push_back({"fall_transition" + at, v[k].fallTransition, false});
    }
    auto leak = simulateLeakage(inv, c.process, c.temperature, s, {c.vdd}, fx.ctx);
    for (const auto& st : leak.front())
      r.push_back({"leakage " + st.state, st.current, true});
    return r;
  };
  ProbeValues chosen = run(cold.shunts), one = run(cold.shunts.lower()), two = run(cold.shunts.lower().lower());
  for (size_t k = 0; k < chosen.size(); ++k)
    std::printf("  %-20s %.6g  %.6g  %.6g\n", chosen[k].name.c_str(), chosen[k].value, one[k].value, two[k].value);
  ProbeMove m1 = probeMove(chosen, one, cold.shunts.dcFloor(cold.vdd));
  ProbeMove m2 = probeMove(chosen, two, cold.shunts.dcFloor(cold.vdd));
  std::printf("worst move: a decade lower %.3g %% (%s), two decades %.3g %% (%s)\n", 100 * m1.worst, m1.name.c_str(),
              100 * m2.worst, m2.name.c_str());
  // A table is held to what char holds every table to: its tight rerun within 0.5 %
  // (CharOptions::convergenceTolerance, the on-grid bound). With junction geometry the
  // transitions at this corner move by up to 0.2-0.3 % between runs that differ in nothing the
  // devices see, and not monotonically in gmin (rise_transition at 10x slew, 16 fF: 0.118003,
  // 0.118001, 0.117799 s at 1e-23, 1e-24, 1e-25 S; with char's tight options at the gate slew,
  // 1 fF: 0.0155876, 0.015538, 0.0155877 s): the transient's own resolution, not the shunt, which
  // the count rule's single probe judges to 0.1 %. The leakage is held to that 0.1 %.
  const double tableTolerance = CharOptions{}.convergenceTolerance;
  ProbeValues tableChosen, tableOne, tableTwo, leakChosen, leakOne, leakTwo;
  for (size_t k = 0; k < chosen.size(); ++k) {
    (chosen[k].isCurrent ? leakChosen : tableChosen).push_back(chosen[k]);
    (chosen[k].isCurrent ? leakOne : tableOne).push_back(one[k]);
    (chosen[k].isCurrent ? leakTwo : tableTwo).push_back(two[k]);
  }
  double floor = cold.shunts.dcFloor(cold.vdd);
  for (const auto* lower : {&tableOne, &tableTwo}) {
    ProbeMove m = probeMove(tableChosen, *lower, floor);
    EXPECT_LE(m.worst, tableTolerance) << m.name << ": " << m.a << " against " << m.b;
  }
  for (const auto* lower : {&leakOne, &leakTwo}) {
    ProbeMove m = probeMove(leakChosen, *lower, floor);
    EXPECT_LE(m.worst, kShuntProbeFraction) << m.name << ": " << m.a << " against " << m.b;
  }
}

} // namespace
} // namespace obleff
