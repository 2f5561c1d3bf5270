// obleff effort: g, p, tau from real ngspice runs at 1.75 V tt, against the textbook, with
// held-out playback.
#include "char/effort_runs.hpp"
#include "char/char_store.hpp"
#include "liberty/reader.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"

#include <gtest/gtest.h>
#include <map>

using namespace obleff;


TEST(Effort, BadInputNamesWhatToDo) {
  std::string dir = test::scratchDir("effort_bad"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  EXPECT_NE(test::runObleff("effort --libs hd --vdd 1.8 --ref-load 20" + common, &out), 0);
  EXPECT_NE(out.find("--ref-load '20'"), std::string::npos) << out;
  EXPECT_NE(test::runObleff("effort --libs hd --vdd 1.8 --ref-load -5f" + common, &out), 0);
  EXPECT_NE(out.find("must be positive"), std::string::npos) << out;
  // Not characterised at that corner: the message names the char command.
  EXPECT_NE(test::runObleff("effort --libs hd,hdll --vdd 1.7" + common, &out), 0);
  EXPECT_NE(out.find("obleff char --libs hd --vdd 1.7"), std::string::npos) << out;
}

TEST(Effort, TermsNearTheShippedSupplyMatchTheoryAndPlayBack) {
  std::string dir = test::scratchDir("effort_18"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  std::string cells = test::casePath("effort_sample.txt");
  // The Liberty gives effort its Cin and the chain slews' start; at the shipped tables' own
  // index points it costs a fixed 7 x 7 per arc (the adaptive grid cost 5x that on 2 cores).
  // 1.75 V: tt 25 C 1.8 V with the default devices is listed in data/unproven.md (its leakage
  // against the kit's tables), which char refuses.
  ASSERT_EQ(test::runObleff("char --libs hd,hdll --cells " + cells + " --vdd 1.75 --index-from tt_025C_1v80" + common,
                            &out), 0) << out;
  ASSERT_EQ(test::runObleff("effort --libs hd,hdll --vdd 1.75 --cells " + cells + common, &out), 0) << out;
  std::string csv = dir + "/out/effort/hd_tt_25C_1.750v_jct__hdll_tt_25C_1.750v_jct.csv";
  auto rows = readCsv(csv);
  ASSERT_EQ(rows.size(), 2u * 3u * (1 + 3 + 2)) << csv;   // libs x edges x arcs
  for (const auto& r : rows) {
    std::string what = r.at("library") + " " + r.at("cell") + " " + r.at("arc") + " " + r.at("edge");
    double g = std::stod(r.at("g")), p = std::stod(r.at("p"));
    // Held-out playback within the specification's 5 %, the same for every arc (issue 50).
    const Bound& playback = boundOf(BoundId::EffortPlayback);
    EXPECT_TRUE(playback.passes(std::stod(r.at("heldout_worst")))) << what;
    EXPECT_NEAR(std::stod(r.at("heldout_bound")), 0.05, 1e-9) << what;
    EXPECT_GT(g, 0.5) << what;
    EXPECT_GT(p, 0.1) << what;
    if (r.at("cell").find("inv_1") != std::string::npos && r.at("edge") == "average") {
      EXPECT_NEAR(g, 1.0, 1e-9) << what;   // g = 1 by definition
    }
    // Textbook, per edge: 1/n <= g/g_theory <= 1 for an n-stack (5 % margin); the
    // stacks are nand3's nfets (3) and nor2's pfets (2).
    if (r.at("edge") != "average" && !r.at("g_theory").empty()) {
      double ratio = std::stod(r.at("g_vs_inverter_edge")) / std::stod(r.at("g_theory"));
      bool nandFall = r.at("cell").find("nand3") != std::string::npos && r.at("edge") == "fall";
      bool norRise = r.at("cell").find("nor2") != std::string::npos && r.at("edge") == "rise";
      int stack = nandFall ? 3 : norRise ? 2 : 1;
      EXPECT_GE(ratio, 0.95 / stack) << what;
      EXPECT_LE(ratio, 1.05) << what;
      // A real stack is measurably faster than n devices in series at 1.8 V (velocity
      // saturation): measured 0.50-0.55 (nand3 fall), 0.83-0.86 (nor2 rise).
      if (stack > 1) {
        EXPECT_LT(ratio, 0.95) << what;
      }
    }
  }
  // FO4 of both libraries near 1.8 V tt: tens of ps (measured at 1.8 V: hd 79 ps, hdll 92 ps).
  std::string md = readFile(dir + "/out/effort/hd_tt_25C_1.750v_jct__hdll_tt_25C_1.750v_jct.md");
  EXPECT_NE(md.find("FO4"), std::string::npos);

  // hdll nand3_1's Cin taken from its hd twin: a fault planted as a patch on a copy of the
  // sources (tests/faults/cin_of_hdll_from_hd_twin.patch), caught by the landing check's steps.
}
