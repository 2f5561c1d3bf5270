#include "support.hpp"

#include <gtest/gtest.h>
#include <sstream>

using obleff::test::runObleff;
using obleff::test::casePath;

TEST(Cli, CornersListsEighteenHdAndThreeHdllRows) {
  std::string out;
  ASSERT_EQ(runObleff("corners --kit sky130A --libs hd,hdll --format csv", &out), 0) << out;
  std::istringstream in(out);
  std::string line;
  int hd = 0, hdll = 0;
  while (std::getline(in, line)) {
    if (line.rfind("\"hd\",", 0) == 0) ++hd;
    if (line.rfind("\"hdll\",", 0) == 0) ++hdll;
  }
  EXPECT_EQ(hd, 18);
  EXPECT_EQ(hdll, 3);
  EXPECT_NE(out.find("\"hdll\",\"tt_025C_1v80\",\"1\",\"1.8\",\"25\",\"50\",\"50\",\"50\",\"50\",\"20\",\"80\",\"20\",\"80\",\"0.75\",\"1ns\""),
            std::string::npos) << out;
}

TEST(Cli, CellsConfirmsTheTenPairs) {
  std::string out;
  ASSERT_EQ(runObleff("cells --libs hd,hdll --cells " + casePath("cells.txt"), &out), 0) << out;
  for (const char* c : {"inv_1", "inv_2", "nand3_1", "nor2_4", "a21oi_1", "o21ai_2", "mux2i_1", "xnor2_1", "buf_8", "einvp_1"}) {
    std::string row = "sky130_fd_sc_hd__" + std::string(c);
    row.resize(33, ' ');
    EXPECT_NE(out.find(row + "sky130_fd_sc_hdll__" + c), std::string::npos) << c << "\n" << out;
  }
}

TEST(Cli, BadInputIsAClearErrorAndNonZeroExit) {
  std::string out;
  EXPECT_NE(runObleff("corners --kit nokit", &out), 0);
  EXPECT_NE(out.find("unknown kit 'nokit'"), std::string::npos) << out;
  EXPECT_NE(runObleff("corners --libs hd,ms", &out), 0);
  EXPECT_NE(out.find("unknown library 'ms'"), std::string::npos) << out;
  EXPECT_NE(runObleff("cells --libs hd,hdll --cells " + casePath("cells_typo.txt"), &out), 0);
  EXPECT_NE(out.find("'nand3_l'"), std::string::npos) << out;
  EXPECT_NE(runObleff("cells --cells /nonexistent/cells.txt", &out), 0);
  EXPECT_NE(out.find("/nonexistent/cells.txt"), std::string::npos) << out;
  EXPECT_NE(runObleff("corners --format xml", &out), 0);
  EXPECT_NE(runObleff("cache prune --cache " + obleff::test::scratchDir("cli_prune"), &out), 0);
  EXPECT_NE(out.find("--max-age"), std::string::npos) << out;
}

TEST(Cli, HelpListsOptionsWithDefaults) {
  std::string out;
  EXPECT_EQ(runObleff("corners --help", &out), 0);
  EXPECT_NE(out.find("[hd,hdll]"), std::string::npos) << out;
  EXPECT_EQ(runObleff("--help", &out), 0);
  for (const char* c : {"corners", "cells", "cache"}) EXPECT_NE(out.find(c), std::string::npos) << c;
}

// A configuration data/unproven.md lists is refused before anything is simulated, naming the
// row and its value; `--help` lists no fault option (planted faults are patches, tests/faults/).
TEST(Cli, CharRefusesAListedConfigurationAndHelpHasNoFaultOption) {
  std::string out;
  EXPECT_NE(runObleff("char --libs hd --cells " + casePath("check_sample.txt") +
                          " --netlist extracted --process ff --temp 100 --vdd 1.95 --cache " +
                          obleff::test::scratchDir("cli_unproven") + " --out " + obleff::test::scratchDir("cli_unproven"),
                      &out),
            0);
  EXPECT_NE(out.find("Error 764"), std::string::npos) << out;
  EXPECT_NE(out.find("U1 `layer 1 hd ff_100C_1v95 extracted cell_rise` "), std::string::npos) << out;
  EXPECT_EQ(out.find("char: probing"), std::string::npos) << out;   // nothing simulated
  for (const char* cmd : {"--help", "check --help", "char --help", "mep --help", "effort --help"}) {
    ASSERT_EQ(runObleff(cmd, &out), 0) << cmd;
    EXPECT_EQ(out.find("plant"), std::string::npos) << cmd << ":\n" << out;
    EXPECT_EQ(out.find(" fault"), std::string::npos) << cmd << ":\n" << out;   // not "default"
  }
}

TEST(Cli, MissingPdkRootIsNamed) {
  std::string out;
  EXPECT_NE(runObleff("corners", &out, "env -u PDK_ROOT"), 0);
  EXPECT_NE(out.find("PDK_ROOT is not set"), std::string::npos) << out;
  EXPECT_NE(runObleff("corners", &out, "env PDK_ROOT=/nonexistent"), 0);
  EXPECT_NE(out.find("/nonexistent/sky130A"), std::string::npos) << out;
}
