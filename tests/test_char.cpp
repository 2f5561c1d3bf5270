// char: bad input. The proofs of what char writes (consumers, the new corner against
// direct runs, the shipped corners against the shipped tables) run in `obleff check`,
// which scripts/test.sh runs after these tests.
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
