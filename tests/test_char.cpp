// char: bad input, and the power it writes. The proofs of what char writes (consumers, the new corner against
// direct runs, the shipped corners against the shipped tables) run in `obleff check`,
// which scripts/test.sh runs after these tests.
#include "char/characterize.hpp"
#include "kit/corner.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

using namespace obleff;

TEST(Char, BadInputNamesTheCellOrPoint) {
  std::string dir = test::scratchDir("char_bad"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("cells_typo.txt") + " --vdd 1.8" + common, &out), 0);
  EXPECT_NE(out.find("'nand3_l'"), std::string::npos) << out;
  EXPECT_NE(test::runObleff("char --libs hd,xyz --vdd 1.8" + common, &out), 0);
  EXPECT_NE(out.find("unknown library 'xyz'"), std::string::npos) << out;
  // No stored minimum-energy result: the message names the command to run first.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") + " --vdd mep --temp 85" + common, &out), 0);
  EXPECT_NE(out.find("obleff mep --lib hd --cell inv_1"), std::string::npos) << out;
  // A supply at which nothing switches: an error naming the cell and arc, never a table.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") + " --vdd 0.05" + common, &out), 0);
  EXPECT_NE(out.find("sky130_fd_sc_hd__inv_1 arc A_to_Y"), std::string::npos) << out;
  EXPECT_NE(out.find("holds no logic level"), std::string::npos) << out;
}

// Power of hd inv_1 at 1.8 V tt, from its own runs: the internal energy follows the shipped
// tables' convention (half the load's C.VDD^2 taken off either edge), and leakage per state.
TEST(Power, InverterEnergyConventionAndLeakagePerState) {
  test::SimFixture fx("power_inv");
  const CellLibrary& hd = test::kit().library("hd");
  Corner corner;
  corner.vdd = 1.8;
  corner.thresholds = thresholdsFromHeader(readLibertyHeader(
      readLibertyFile(hd.shippedLibertyFiles().front()).library, "hd", hd.shippedLibertyFiles().front()));
  CharOptions opt;
  opt.grid.slewMin = 6e-12;
  opt.grid.slewMax = 1.5e-9;
  opt.grid.loadMin = 0.1e-15;
  opt.grid.maxPointsPerAxis = 3;   // a 3x3 table: its corners are what is asserted
  LibertyCell c = characterizeCell(hd, libraryNetlist(hd).cell("sky130_fd_sc_hd__inv_1"), corner, opt, 100e-15, fx.ctx, nullptr);
  const LibertyPin* y = findPin(c, "Y");
  ASSERT_NE(y, nullptr);
  ASSERT_EQ(y->internalPower.size(), 1u);
  const PowerGroup& g = y->internalPower[0];
  EXPECT_EQ(g.relatedPin, "A");
  EXPECT_EQ(g.when, "");   // no side input
  // Against the load, a rising output's energy grows by C.VDD^2/2 (the supply charges the
  // load with C.VDD^2, STA books the other half as switching), a falling one's shrinks by it.
  const TableModel& r = *g.risePower;
  const TableModel& f = *g.fallPower;
  size_t i = r.index1.size() / 2, last = r.index2.size() - 1;
  double dC = r.index2[last] - r.index2[0], half = 0.5 * dC * 1.8 * 1.8;
  EXPECT_NEAR(r.values[i][last] - r.values[i][0], half, 0.10 * half);
  EXPECT_NEAR(f.values[i][last] - f.values[i][0], -half, 0.10 * half);
  // Over a full cycle at the smallest load the cell itself dissipates: a few fJ (measured
  // 2.8 fJ at 6 ps, 0.1 fF: junctions and the short-circuit current of inv_1).
  double cycle = r.values[0][0] + f.values[0][0] + r.index2[0] * 1.8 * 1.8;
  EXPECT_GT(cycle, 0.5e-15);
  EXPECT_LT(cycle, 20e-15);
  // Leakage: two states; output low (A=1) leaks through the off hvt pfet, more than the
  // nfet leaks with the output high (measured 2.7 pW against 0.23 pW); the cell value is the mean.
  ASSERT_EQ(c.leakage.size(), 2u);
  double lowOut = 0, highOut = 0;
  for (const auto& l : c.leakage) (l.when == "A" ? lowOut : highOut) = l.power;
  EXPECT_GT(highOut, 1e-14);
  EXPECT_GT(lowOut, 3 * highOut);
  EXPECT_LT(lowOut, 1e-10);
  EXPECT_NEAR(*c.cellLeakagePower, 0.5 * (lowOut + highOut), 1e-18);
}
