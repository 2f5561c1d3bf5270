// Layer 1's figures as data (verify/layer1.hpp): the layer1.csv check writes and reads back,
// the drive offset per edge, and the page that joins several runs' CSVs (one per device
// choice). On hand-written numbers and tests/cases/layer1/; no simulator.
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/layer1.hpp"

#include <gtest/gtest.h>

using namespace obleff;

namespace {

std::string layer1Case(const std::string& f) { return test::casePath("layer1/" + f); }

std::vector<Layer1Row> fourRuns() {
  std::vector<std::string> files;
  for (const char* f : {"combined.csv", "combined_nostress.csv", "binned.csv", "binned_nostress.csv"})
    files.push_back(layer1Case(f));
  return readLayer1Csvs(files);
}

ErrorSample drive(const std::string& edge, double ratio) {
  ErrorSample e;
  e.kind = edge;
  e.reference = 2e-9;
  e.table = ratio * e.reference;
  return e;
}

} // namespace

TEST(CheckLayer1, CsvReadsBackAsWritten) {
  std::vector<Layer1Row> rows = {
      {"hd", "tt_025C_1v80", "extracted", "combined", "on", "cell_rise", 0.2008, 0.7004, 0.1, "unmet U1"},
      {"hd", "tt_025C_1v80", "extracted", "combined", "on", "fall_capacitance", 0.1017, 0.2, 0.1873, "pass"},
      {"hdll", "ff_100C_1v95", "plain", "binned", "off", "drive_pull_up", 1.31, 1.452, std::nullopt, "reported"}};
  std::string path = test::scratchDir("layer1_csv") + "/layer1.csv";
  writeLayer1Csv(path, rows);
  EXPECT_EQ(split(readFile(path), '\n')[0], "library,corner,netlist,models,stress,kind,median,worst,bound,result");
  EXPECT_NE(readFile(path).find("\nhdll,ff_100C_1v95,plain,binned,off,drive_pull_up,1.31,1.452,,reported\n"),
            std::string::npos) << readFile(path);
  auto back = readLayer1Csv(path);
  ASSERT_EQ(back.size(), rows.size());
  for (size_t i = 0; i < rows.size(); ++i) {
    EXPECT_EQ(back[i].library, rows[i].library);
    EXPECT_EQ(back[i].corner, rows[i].corner);
    EXPECT_EQ(back[i].netlist, rows[i].netlist);
    EXPECT_EQ(back[i].models, rows[i].models);
    EXPECT_EQ(back[i].stress, rows[i].stress);
    EXPECT_EQ(back[i].kind, rows[i].kind);
    EXPECT_DOUBLE_EQ(back[i].median, rows[i].median);
    EXPECT_DOUBLE_EQ(back[i].worst, rows[i].worst);
    EXPECT_EQ(back[i].bound, rows[i].bound);
    EXPECT_EQ(back[i].result, rows[i].result);
  }
}

TEST(CheckLayer1, CsvReaderNamesAMissingColumnAndABadNumber) {
  for (auto [file, id, what] : {std::make_tuple("no_bound_column.csv", 742, "bound"),
                                std::make_tuple("bad_number.csv", 743, "median '12 %'")}) {
    try {
      readLayer1Csv(layer1Case(file));
      ADD_FAILURE() << file << " was read";
    } catch (const Error& e) {
      EXPECT_EQ(e.id(), id) << e.what();
      EXPECT_NE(std::string(e.what()).find(what), std::string::npos) << e.what();
    }
  }
}

// One number per edge: the median ratio ours / shipped over the arcs (an even count: the mean
// of the middle two), the range, and the arc farthest from 1 either way.
TEST(CheckLayer1, DriveOffsetIsTheMedianRatioPerEdge) {
  auto o = driveOffsets({drive("pull_down", 0.8), drive("pull_up", 1.3), drive("pull_down", 1.1),
                         drive("pull_up", 1.2), drive("pull_down", 1.2)});
  ASSERT_EQ(o.size(), 2u);
  EXPECT_EQ(o[0].edge, "pull_up");
  EXPECT_EQ(o[0].arcs, 2u);
  EXPECT_NEAR(o[0].median, 1.25, 1e-12);
  EXPECT_NEAR(o[0].farthest, 1.3, 1e-12);
  EXPECT_EQ(o[1].edge, "pull_down");
  EXPECT_NEAR(o[1].median, 1.1, 1e-12);
  EXPECT_NEAR(o[1].low, 0.8, 1e-12);
  EXPECT_NEAR(o[1].high, 1.2, 1e-12);
  EXPECT_NEAR(o[1].farthest, 0.8, 1e-12);   // |ln 0.8| > |ln 1.2|
  EXPECT_TRUE(driveOffsets({}).empty());
}

TEST(CheckLayer1, JoinPutsEachDeviceChoiceInItsColumn) {
  std::string md = layer1ModelsMarkdown(fourRuns());
  EXPECT_NE(md.find("## hd, plain netlists\n\n| corner | kind | bound | combined, stress | combined, no stress | "
                    "binned, stress | binned, no stress |\n"), std::string::npos) << md;
  EXPECT_NE(md.find("| tt_025C_1v80 | cell_rise | 25.00 % | 12.34 % (50.00 %) | 20.00 % (60.00 %) | 8.00 % (40.00 %) | "
                    "15.00 % (45.00 %) |\n"), std::string::npos) << md;
  // A run without the row: "-"; a result other than pass: after the figures.
  EXPECT_NE(md.find("| tt_025C_1v80 | fall_capacitance | 25.00 % | 5.00 % (10.00 %) | 6.00 % (11.00 %) | "
                    "4.00 % (9.00 %) | - |\n"), std::string::npos) << md;
  EXPECT_NE(md.find("| tt_025C_1v80 | cell_rise | 10.00 % | 20.08 % (70.04 %) unmet U1 | 30.00 % (80.00 %) fail | "
                    "9.00 % (30.00 %) | 12.00 % (35.00 %) fail |\n"), std::string::npos) << md;
  EXPECT_NE(md.find("| tt_025C_1v80 | fall_capacitance | 18.73 % |"), std::string::npos) << md;
  // The drive offsets: their own table per library and netlist kind, as ratios.
  EXPECT_NE(md.find("| tt_025C_1v80 | pull-up | 1.310 (1.450) | 1.400 (1.600) | 1.170 (1.300) | 1.250 (1.350) |\n"),
            std::string::npos) << md;
  EXPECT_NE(md.find("| tt_025C_1v80 | pull-down | 0.970 (0.900) |"), std::string::npos) << md;
  EXPECT_EQ(md.find("drive_pull"), std::string::npos) << md;
  EXPECT_LT(md.find("## hd, plain netlists"), md.find("## hd, extracted netlists"));
}
