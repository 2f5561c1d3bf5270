// Minimum-energy point: physics checks on real ngspice runs of hd and hdll inv_1.
#include "char/arc_sim.hpp"
#include "char/energy.hpp"
#include "char/levels.hpp"
#include "fit/mep.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "verify/bounds.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cmath>

using namespace obleff;

namespace {

EnergyBench inverterBench(const std::string& lib) {
  const CellLibrary& L = test::kit().library(lib);
  const Subckt& inv = libraryNetlist(L).cell(L.fullCellName("inv_1"));
  EnergyBench b;
  b.dut = &inv;
  b.driver = &inv;
  b.arc = enumerateArcs(recogniseFunction(inv)).front();
  return b;
}

// The charge cross-check, independent of the integral's window: over a full cycle the
// supply delivers the switched capacitance (AC probe at the output, both rails averaged)
// times VDD, plus short-circuit charge. Measured over 0.25..1.8 V for hd and hdll inv_1
// FO4 (see docs/mep.md): Q/(C.V) from 0.976 to 1.265; judged by the charge_ratio bound
// (src/verify/bounds.cpp), whose limits tests/test_gates.cpp tries.
const Bound& chargeBound() { return boundOf(BoundId::ChargeRatio); }

double chargeRatio(const EnergyPoint& p) {
  return p.edyn / (p.switchedCapacitance * p.vdd * p.vdd);
}

} // namespace

// The integral over half the cycle is a fault planted as a patch on a copy of the sources
// (tests/faults/energy_integral_half_cycle.patch), caught by the landing check's own ratio.
TEST(Mep, ChargeMatchesSwitchedCapacitance) {
  test::SimFixture fx("mep_charge");
  for (const char* lib : {"hd", "hdll"}) {
    EnergyBench b = inverterBench(lib);
    std::vector<double> vdds = {0.35, 0.6, 1.2, 1.8};
    auto clean = simulateEnergy(b, vdds, fx.ctx);
    for (size_t i = 0; i < vdds.size(); ++i) {
      ASSERT_TRUE(clean[i].switches) << lib << " " << vdds[i] << ": " << clean[i].whyNot;
      double r = chargeRatio(clean[i]);
      EXPECT_TRUE(chargeBound().passes(r)) << lib << " VDD=" << vdds[i] << " ratio " << r;
    }
    // Switched capacitance of an inverter with four like loads: 4 to 15 fF.
    EXPECT_GT(clean[2].switchedCapacitance, 4e-15) << lib;
    EXPECT_LT(clean[2].switchedCapacitance, 15e-15) << lib;
    // Leakage power and delay move the way physics says: delay falls with VDD.
    EXPECT_GT(clean[0].delay, 100 * clean[2].delay) << lib;
  }
}

TEST(Mep, InverterMinimumLiesAtItsLowestLevelsWithJunctions) {
  test::SimFixture fx("mep_min");
  for (const char* lib : {"hd", "hdll"}) {
    EnergyBench b = inverterBench(lib);
    MepSearch s;
    s.vddLow = 0.07;   // hd's inverter holds no logic level there: reported and excluded
    s.vddHigh = 0.7;
    s.coarseStep = 0.05;
    s.resolution = 0.005;
    s.pointsPerRound = 6;
    MepResult r = findMinimumEnergy(s, [&](const std::vector<double>& v) { return simulateEnergy(b, v, fx.ctx); });
    const EnergyPoint& m = r.points[r.minimum];
    std::printf("%s inv_1 minimum-energy supply %.4f V (interior %d), Etot rise below / above %.1f %% / %.1f %%\n", lib,
                m.vdd, r.interior, 100 * r.riseBelow, 100 * r.riseAbove);
    for (const auto& p : r.points)
      std::printf("  %.4f V: %s Etot %.4g J (Edyn %.4g, Estat %.4g)\n", p.vdd, p.switches ? "switches" : p.whyNot.c_str(),
                  p.etot, p.edyn, p.estat);
    // With each device's junction geometry (issue 36; gmin 1e-15, 2026-12-17) the inverter's
    // leakage falls 2-3x near 0.2 V and its energy keeps falling towards where it holds its levels:
    // hd 0.1200 V, the lowest supply of the search at which it switches (0.07 V holds none),
    // hdll 0.0914 V, interior but shallow (2.1 % rise below, 51 % above). Before them (BSIM4's fixed
    // 1e-14 A junctions) hd 0.1506 V, hdll 0.1466 V, both interior; ngspice's default gmin=1e-12
    // gave 0.3-0.4 V. The band 0.08..0.15 V fails either regression: the fixed junctions back
    // (their leakage lifts the minimum above 0.145 V) or the spurious shunts back.
    EXPECT_GE(m.vdd, 0.08) << lib;
    EXPECT_LE(m.vdd, 0.15) << lib;
    // Energy rises by a measured margin above (asserted 20 %), and below the minimum it either
    // rises or the inverter no longer switches.
    EXPECT_GT(r.riseAbove, 0.20) << lib;
    if (std::string(lib) == "hdll") {
      EXPECT_TRUE(r.interior) << lib;
      EXPECT_GT(r.riseBelow, 0.005) << lib;
    } else {
      ASSERT_GT(r.minimum, 0u);
      EXPECT_FALSE(r.points[r.minimum - 1].switches) << lib << ": the point below the minimum";
    }
    EXPECT_LE(r.bracketHigh - r.bracketLow, 2 * s.resolution + 1e-9) << lib;
    // 0.07 V: hd's inverter holds no logic level there (excluded, never given a value); hdll's,
    // with its junctions, still does.
    EXPECT_NEAR(r.points.front().vdd, 0.07, 1e-9);
    if (std::string(lib) == "hd") {
      ASSERT_FALSE(r.points.front().switches) << lib;
      EXPECT_EQ(r.points.front().etot, 0.0);
    } else {
      EXPECT_TRUE(r.points.front().switches) << lib;
    }
    // Near the minimum the two energies are of one order: neither dominates.
    EXPECT_GT(m.estat, 0.05 * m.edyn) << lib;
  }
}

TEST(Mep, CommandWritesResultAndRejectsBadInput) {
  std::string out, dir = test::scratchDir("mep_cli");
  std::string common = " --cache " + dir + "/cache --out " + dir + "/out";
  EXPECT_NE(test::runObleff("mep --lib hd --cell inv_7" + common, &out), 0);
  EXPECT_NE(out.find("'inv_7'"), std::string::npos) << out;
  EXPECT_NE(test::runObleff("mep --lib hd --cell inv_1 --activity 1.5" + common, &out), 0);
  EXPECT_NE(out.find("--activity"), std::string::npos) << out;
  EXPECT_NE(test::runObleff("mep --lib hd --cell inv_1 --vdd-range 0.6:0.3" + common, &out), 0);
  EXPECT_NE(test::runObleff("mep --lib hd --cell inv_1 --cycle 20" + common, &out), 0);
  EXPECT_NE(out.find("--cycle"), std::string::npos) << out;
  // 300 C: flagged, and run while the models allow it.
  ASSERT_EQ(test::runObleff("mep --lib hd --cell inv_1 --temp 300 --vdd-range 0.5:0.6 --step 0.1 --resolution 0.1 "
                            "--levels-of none" + common, &out), 0) << out;
  EXPECT_NE(out.find("outside -40 to 125 C"), std::string::npos) << out;
  EXPECT_NE(out.find("| hd |"), std::string::npos) << out;
  StoredMep m = readStoredMep(dir + "/out", test::kit().library("hd"), "inv_1", "tt", 300);
  EXPECT_GE(m.vdd, 0.5 - 1e-9);
  EXPECT_LE(m.vdd, 0.6 + 1e-9);
  EXPECT_THROW(readStoredMep(dir + "/out", test::kit().library("hdll"), "inv_1", "tt", 25), Error);
}

// The supply below which a cell holds no logic level (DC, every static state within 10 % of
// its rail): the minimum-energy search starts no lower than the highest floor of the cells
// that will be used; each input at the edge of a level (10 % inside its rail), as another cell's
// output may be. Measured on hd (0.01 V grid, 2026-12-17, each device's stress parameters):
// inv_1 holds from 0.12 V, a21oi_1 (one hvt pfet path against a leaking nfet stack) from
// 0.18 V; with rail inputs 0.10 and 0.16 V; with rail inputs and no stress 0.16-0.20 V and 0.21 V.
TEST(Mep, LogicLevelFloorOfStackedCellsLiesAboveTheInverters) {
  test::SimFixture fx("mep_floor");
  const CellLibrary& L = test::kit().library("hd");
  const CellNetlist& nl = libraryNetlist(L);
  std::vector<double> grid;
  for (int k = 5; k <= 40; ++k) grid.push_back(k / 100.0);
  auto inv = logicLevelFloor(nl.cell(L.fullCellName("inv_1")), "tt", 25, Shunts{}, grid, fx.ctx);
  auto aoi = logicLevelFloor(nl.cell(L.fullCellName("a21oi_1")), "tt", 25, Shunts{}, grid, fx.ctx);
  ASSERT_TRUE(inv && aoi);
  std::printf("hd logic-level floors: inv_1 %.2f V, a21oi_1 %.2f V\n", *inv, *aoi);
  EXPECT_GT(*inv, 0.05);             // 0.05 V holds no level
  EXPECT_LT(*inv, *aoi);
  EXPECT_GE(*aoi, 0.13);
  EXPECT_LE(*aoi, 0.26);
  // The floor is the criterion's own limit: at the floor every state (inputs 10 % inside their
  // rails) is within 10 % of its rail; one grid step below, some state is not.
  const Subckt& a = nl.cell(L.fullCellName("a21oi_1"));
  auto leak = simulateLeakage(a, "tt", 25, Shunts{}, {*aoi - 0.01, *aoi}, fx.ctx, kLogicLevelFraction);
  CellFunction f = recogniseFunction(a);
  double worstBelow = worstOffRail(f, leak[0], *aoi - 0.01), worstAt = worstOffRail(f, leak[1], *aoi);
  EXPECT_LE(worstAt, kLogicLevelFraction);
  EXPECT_GT(worstBelow, kLogicLevelFraction);
}

// The check judges the least and the greatest ratio of mep's sweep: on unequal points, in both
// orders, the least is the least and the greatest the greatest (a swap of min and max fails).
TEST(Mep, ChargeRatioExtremesAreTheLeastAndTheGreatestInEitherOrder) {
  std::vector<StoredMep::Point> p = {{0.2, 1.0e-16, 1.0e-15}, {0.3, 0.9e-16, 1.0e-15}, {0.4, 1.9e-16, 1.0e-15}};
  // ratios 2.5, 1.0, 1.1875
  for (int order = 0; order < 2; ++order) {
    if (order) std::reverse(p.begin(), p.end());
    auto [lo, hi] = chargeRatioExtremes(p);
    EXPECT_DOUBLE_EQ(lo->vdd, 0.3) << order;
    EXPECT_DOUBLE_EQ(hi->vdd, 0.2) << order;
    EXPECT_NEAR(lo->chargeRatio(), 1.0, 1e-12);
    EXPECT_NEAR(hi->chargeRatio(), 2.5, 1e-12);
  }
  try {
    chargeRatioExtremes({});
    ADD_FAILURE() << "no points judged";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 306);
  }
}

// The cycle's transient abstol by supply (issue 42): the shunts chosen at the lowest supply of
// the range below 0.6 V (so the decks there, and their cache keys, are as before), char's arc
// abstol from 0.6 V up, never below the chosen one; just past 0.6 V on each side.
TEST(Mep, TheCycleTransientAbstolFollowsTheSupply) {
  Shunts low;
  low.gmin = 1e-17;
  low.dcAbstol = 1e-18;   // chosen at 0.15 V (tt 25 C)
  EXPECT_DOUBLE_EQ(cycleTransientAbstol(low, 0.15), 1e-18);
  EXPECT_DOUBLE_EQ(cycleTransientAbstol(low, 0.5999), 1e-18);
  EXPECT_DOUBLE_EQ(cycleTransientAbstol(low, 0.6), currentTolerance(0.6, 0));
  EXPECT_DOUBLE_EQ(cycleTransientAbstol(low, 1.8), 1e-14);
  Shunts high = low;
  high.dcAbstol = 1e-13;  // a chosen abstol above char's is kept
  EXPECT_DOUBLE_EQ(cycleTransientAbstol(high, 1.8), 1e-13);
}
