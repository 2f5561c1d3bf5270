// Results never depend on the machine: every refinement and grid is set by counts, never
// by --jobs or the cores. Each command runs at --jobs 1 and --jobs 3, each with its own
// empty cache and folder, and must write the same bytes.
#include "support.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <filesystem>

using namespace obleff;
namespace fs = std::filesystem;

namespace {
std::string onlyFile(const std::string& dir, const std::string& ext) {
  std::string found;
  for (const auto& e : fs::directory_iterator(dir))
    if (e.path().extension() == ext) {
      EXPECT_TRUE(found.empty()) << "two " << ext << " files in " << dir;
      found = e.path().string();
    }
  EXPECT_FALSE(found.empty()) << "no " << ext << " file in " << dir;
  return found;
}
}  // namespace

// Before: mep refined with one supply per job, so hdll inv_1's minimum moved with the cores
// (0.2333 V at --jobs 1, 0.2344 V at --jobs 3).
TEST(Determinism, MepFindsTheSameMinimumAtOneAndThreeJobs) {
  std::string dir = test::scratchDir("det_mep"), out;
  std::string result[2], table[2];
  int k = 0;
  for (int jobs : {1, 3}) {
    std::string run = dir + "/j" + std::to_string(jobs);
    ASSERT_EQ(test::runObleff("mep --lib hdll --cell inv_1 --vdd-range 0.2:0.3 --resolution 0.02 --levels-of none --out " +
                                  run + " --cache " + run + "/cache --jobs " + std::to_string(jobs), &out), 0) << out;
    result[k] = readFile(onlyFile(run + "/mep", ".json"));
    table[k] = readFile(onlyFile(run + "/mep", ".csv"));
    ++k;
  }
  EXPECT_EQ(result[0], result[1]);
  EXPECT_EQ(table[0], table[1]);
  EXPECT_NE(result[0].find("\"mep_vdd\""), std::string::npos) << result[0];
}

TEST(Determinism, CharWritesTheSameLibertyAtOneAndThreeJobs) {
  std::string dir = test::scratchDir("det_char"), out;
  writeFileAtomic(dir + "/cells.txt", "inv_1\n");
  std::string lib[2];
  int k = 0;
  for (int jobs : {1, 3}) {
    std::string run = dir + "/j" + std::to_string(jobs);
    // A small refined table (4x3 at 1.75 V: one index goes in), reached without a cap: a table
    // capped past 5 % is error 422 (`--max-points 5` left a 23 % miss there).
    ASSERT_EQ(test::runObleff("char --libs hd --cells " + dir + "/cells.txt --vdd 1.75 --target 0.5 --out " +
                                  run + " --cache " + run + "/cache --jobs " + std::to_string(jobs), &out), 0) << out;
    lib[k++] = readFile(run + "/char/hd_tt_25C_1.750v_jct/obleff_hd_tt_25C_1.750v_jct.lib");
  }
  EXPECT_EQ(lib[0], lib[1]);
  EXPECT_NE(lib[0].find("cell_rise"), std::string::npos);
}
