// obleff compare: the verdict arithmetic, and a comparison from real ngspice runs at 1.8 V tt.
#include "fit/compare.hpp"
#include "support.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <cmath>

using namespace obleff;

TEST(Compare, VerdictAndFlipTemperature) {
  EXPECT_EQ(verdictOf(0.80, "hd", "hdll", 0.05), "hdll");
  EXPECT_EQ(verdictOf(1.20, "hd", "hdll", 0.05), "hd");
  EXPECT_EQ(verdictOf(1.04, "hd", "hdll", 0.05), "either");
  EXPECT_NEAR(geometricMean({0.5, 2.0}), 1.0, 1e-12);
  // ln 0.9 at 25 C, ln 1.1 at 85 C: crosses 1 at 25 + 60 x 0.1054 / (0.1054 + 0.0953) = 56.5 C.
  auto f = flipTemperature({-40, 25, 85, 125}, {0.8, 0.9, 1.1, 1.3});
  ASSERT_TRUE(f.has_value());
  EXPECT_NEAR(*f, 56.5, 0.1);
  EXPECT_FALSE(flipTemperature({-40, 25, 125}, {0.8, 0.9, 0.95}).has_value());
  // Leakage is held over depth x the cell's own delay.
  Fo4Point p;
  p.delay = 1e-6;
  p.energyPerCycle = 2e-15;
  p.leakage = 1e-10;
  EXPECT_NEAR(energyPerOperation(p, {0.5, 20}), 0.5 * 2e-15 + 1e-10 * 20 * 1e-6, 1e-24);
}

TEST(Compare, TwinsAtShippedSupplyFromTheirOwnRuns) {
  std::string dir = test::scratchDir("compare_18"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  ASSERT_EQ(test::runObleff("compare --libs hd,hdll --cells " + test::casePath("compare_sample.txt") +
                                " --vdd 1.8 --temp 25 --temps 25" + common, &out), 0) << out;
  auto rows = readCsv(dir + "/out/compare/hd_hdll_tt_25C_jct.csv");
  ASSERT_EQ(rows.size(), 4u);   // inv_1 and nand3_1, each in hd and hdll
  std::map<std::string, std::map<std::string, double>> v;   // "hd inv_1" -> column -> value
  for (const auto& r : rows)
    for (const char* k : {"area_um2", "cin_F", "load_F", "delay_s", "delay_fo4", "energy_cycle_J", "leakage_W"})
      v[r.at("library") + " " + r.at("pair")][k] = std::stod(r.at(k));
  for (const char* lib : {"hd", "hdll"}) {
    auto& inv = v[std::string(lib) + " inv_1"];
    // inv_1 is the FO4 reference: its own delay is one FO4 (same runs, same point).
    EXPECT_NEAR(inv.at("delay_fo4"), 1.0, 0.01) << lib;
    // The supply's energy over a cycle is the load's C.VDD^2 plus the cell's own (measured
    // at 1.8 V: hd 30.0 fJ against 26.6 fJ of load). The cell's own includes its junctions'
    // capacitance, which every device carries since issue 36: nand3_1's output has three pfet
    // drains, 1.46x (hd, 38.9 against 26.6 fJ) and 1.43x (hdll) its load's C.VDD^2 (1.4x held
    // without junction geometry); the band below 1.6x still fails a cycle counted twice (2x).
    for (const char* cell : {" inv_1", " nand3_1"}) {
      auto& c = v[std::string(lib) + cell];
      double cv2 = c.at("load_F") * 1.8 * 1.8;
      EXPECT_GT(c.at("energy_cycle_J"), cv2) << lib << cell;
      EXPECT_LT(c.at("energy_cycle_J"), 1.6 * cv2) << lib << cell;
      EXPECT_NEAR(c.at("load_F") / (4 * c.at("cin_F")), 1.0, 1e-4) << lib << cell;   // CSV keeps 6 digits
    }
  }
  // The twins, measured: hdll's pfets are 0.18 um long against hd's 0.15, so hdll inv_1
  // has 8 % more Cin (2.223 / 2.056 fF) and is slower (91.7 / 79.4 ps FO4); its hvt pfet
  // leaks less (0.28x). LEF areas: inv_1 3.75 um^2 both, nand3_1 5.00 / 6.26.
  EXPECT_NEAR(v["hdll inv_1"].at("cin_F") / v["hd inv_1"].at("cin_F"), 1.08, 0.02);
  EXPECT_GT(v["hdll inv_1"].at("delay_s"), 1.10 * v["hd inv_1"].at("delay_s"));
  EXPECT_LT(v["hdll inv_1"].at("leakage_W"), 0.5 * v["hd inv_1"].at("leakage_W"));
  EXPECT_NEAR(v["hd nand3_1"].at("area_um2"), 5.0048, 1e-3);
  EXPECT_NEAR(v["hdll nand3_1"].at("area_um2"), 6.256, 1e-3);
  // At 1.8 V energy and delay both favour hd: every pair's verdict and the overall one.
  std::string md = readFile(dir + "/out/compare/hd_hdll_tt_25C_jct.md");
  EXPECT_NE(md.find("- inv_1: **hd**"), std::string::npos) << md;
  EXPECT_NE(md.find("**Overall at 25 C: hd**"), std::string::npos) << md;
}

TEST(Compare, BadInputIsAClearError) {
  std::string dir = test::scratchDir("compare_bad"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  EXPECT_NE(test::runObleff("compare --cells " + test::casePath("compare_sample.txt") + " --vdd 1.8 --activity 1.5" +
                            common, &out), 0);
  EXPECT_NE(out.find("--activity 1.5"), std::string::npos) << out;
  // No stored minimum-energy result: every missing `obleff mep` command is named.
  EXPECT_NE(test::runObleff("compare --cells " + test::casePath("compare_sample.txt") + " --temps 85" + common, &out), 0);
  EXPECT_NE(out.find("obleff mep --libs hdll --cell inv_1 --process tt --temp 85"), std::string::npos) << out;
  // A tie cell has no output that switches.
  EXPECT_NE(test::runObleff("compare --cells " + test::casePath("tie_cell.txt") + " --vdd 1.8 --temps 25" + common, &out), 0);
  EXPECT_NE(out.find("sky130_fd_sc_hd__conb_1"), std::string::npos) << out;
}
