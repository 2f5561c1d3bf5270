// obleff check writes only under its own folder (--out, default results/check): the mep,
// char and effort results it makes afresh never replace what a user stored under results/
// (before: `obleff check` replaced results/mep/*.json, hd 0.210 -> 0.202 V, and a later
// `char --vdd mep` moved silently).
#include "support.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <fmt/format.h>
#include <filesystem>
#include <set>

using namespace obleff;
namespace fs = std::filesystem;

TEST(Check, WritesOnlyUnderItsOwnFolderAndLeavesStoredResultsAlone) {
  std::string dir = test::scratchDir("check_folder"), out;
  fs::create_directories(dir + "/work/results/mep");
  const std::string stored = dir + "/work/results/mep/hd__inv_1__tt_25C.json";
  const std::string mine = "{\"library\": \"hd\", \"mep_vdd\": 0.21, \"etot\": 1e-16, \"edyn\": 1e-16, "
                           "\"estat\": 1e-17, \"delay\": 1e-3}\n";
  writeFileAtomic(stored, mine);
  writeFileAtomic(dir + "/sample.txt", "inv_1\nnor2_1\nbuf_1\n");
  // Layer 1 at one shipped corner, plain netlists: char runs at the shipped index points.
  int rc = test::runObleff("check --libs hd --sample " + dir + "/sample.txt --layers 1 --shipped tt_025C_1v80 "
                           "--shipped-netlists plain --cache " + dir + "/cache --unproven " +
                               test::casePath("unproven/check_folder.md"),
                           &out, "cd " + dir + "/work &&");
  EXPECT_EQ(readFile(stored), mine);
  ASSERT_TRUE(fs::exists(dir + "/work/results/check/report.md")) << out;
  std::string report = readFile(dir + "/work/results/check/report.md");
  // Each check's row: the bound it applied (from src/verify/bounds.cpp) and the value it saw.
  EXPECT_NE(report.find("| layer 1 hd tt_025C_1v80 plain cell_rise | median <= 25.00 % | "), std::string::npos) << report;
  EXPECT_NE(report.find("| shipped_median_plain | "), std::string::npos) << report;
  EXPECT_NE(out.find("\ncheck: "), std::string::npos) << out;
  // A check that passes while the (made-up) list names it: a note, not a failure.
  EXPECT_NE(out.find("check: listed U8 passes: its row can leave (layer 1 hd tt_025C_1v80 plain capacitance: "),
            std::string::npos) << out;
  EXPECT_NE(report.find("| pass; listed as U8: its row can leave |"), std::string::npos) << report;
  // A listed configuration is measured all the same, by char's own run in this process, its
  // Liberty's header saying it is not proven.
  EXPECT_NE(report.find("| listed miss (U9) |"), std::string::npos) << report;
  EXPECT_NE(readFile(dir + "/work/results/check/char/hd_tt_25C_1.800v_jct/obleff_hd_tt_25C_1.800v_jct.lib")
                .find("NOT PROVEN: " + test::casePath("unproven/check_folder.md") + " lists U8"),
            std::string::npos);
  // Every layer-1 median, and the drive offsets, beside the report.
  auto rows = readCsv(dir + "/work/results/check/layer1.csv");
  std::set<std::string> kinds;
  // Leakage is judged by the same bound; with the plain netlists it misses (hd tt medians 81.62 %
  // per state, 72.96 % cell_leakage_power; data/unproven.md U33): leakage_power is listed here,
  // cell_leakage_power is not and fails; every other row must pass, and the exit code and
  // closing line must say so.
  int failed = 0;
  for (const auto& r : rows) {
    if (r.at("result") == "fail") {
      ++failed;
      EXPECT_EQ(r.at("kind"), "cell_leakage_power");
    }
    if (r.at("kind") == "leakage_power") {
      EXPECT_EQ(r.at("result"), "listed miss U9");
    }
    EXPECT_EQ(r.at("library") + " " + r.at("corner") + " " + r.at("netlist") + " " + r.at("models") + " " + r.at("stress"),
              "hd tt_025C_1v80 plain combined on");
    kinds.insert(r.at("kind"));
    if (r.at("kind") == "cell_rise" || r.at("kind") == "leakage_power" || r.at("kind") == "cell_leakage_power") {
      EXPECT_EQ(r.at("bound"), "0.25");
    }
    if (startsWith(r.at("kind"), "drive_")) {
      EXPECT_EQ(r.at("result") + r.at("bound"), "reported");
    }
  }
  for (const char* k : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance", "drive_pull_up",
                        "drive_pull_down", "leakage_power", "cell_leakage_power"})
    EXPECT_TRUE(kinds.count(k)) << k;
  EXPECT_NE(report.find("| layer 1 hd tt_025C_1v80 plain leakage_power | median <= 25.00 % | "), std::string::npos)
      << report;
  EXPECT_NE(report.find("| layer 1 hd tt_025C_1v80 plain cell_leakage_power | median <= 25.00 % | "), std::string::npos)
      << report;
  EXPECT_EQ(failed, 1);
  EXPECT_NE(out.find(" passed, 1 listed misses (not proven: row U9), 1 failed\n"), std::string::npos) << out;
  EXPECT_NE(rc, 0) << out;
  // Nothing beside the stored result and the check's folder.
  for (const auto& e : fs::directory_iterator(dir + "/work/results"))
    EXPECT_TRUE(e.path().filename() == "mep" || e.path().filename() == "check") << e.path();
  for (const auto& e : fs::directory_iterator(dir + "/work/results/mep"))
    EXPECT_EQ(e.path().string(), stored);
  for (const auto& e : fs::directory_iterator(dir + "/work"))
    EXPECT_EQ(e.path().filename(), "results") << e.path();
}
