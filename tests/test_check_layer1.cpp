// Layer 1's figures as data (verify/layer1.hpp): the layer1.csv check writes and reads back,
// the drive offset per edge, and the page that joins several runs' CSVs (one per device
// choice), and leakage against the shipped. On hand-written numbers and tests/cases/layer1/; no
// simulator.
#include "kit/liberty_ast.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"
#include "verify/layer1.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <functional>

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

// Leakage against the shipped (compareLeakageWithShipped): tests/cases/layer1/leak_*.lib, two
// tiny hand-written cells whose states are spelled differently and whose units differ.
namespace {

LibertyCell leakCell(const std::string& file) {
  std::string path = layer1Case(file);
  LibertyFile f = readLibertyFile(path);
  LibertyLibrary lib = libraryModel(f.library, path);
  EXPECT_EQ(lib.cells.size(), 1u) << file;
  return lib.cells.at(0);
}

const ErrorSample& sampleAt(const std::vector<ErrorSample>& v, const std::string& kind, const std::string& arc) {
  for (const auto& s : v)
    if (s.kind == kind && s.arc == arc) return s;
  throw std::runtime_error("no sample " + kind + " " + arc);
}

int errorId(const std::function<void()>& f) {
  try {
    f();
  } catch (const Error& e) {
    return e.id();
  }
  return 0;
}

} // namespace

TEST(CheckLayer1, LeakageStatesMatchByTheirLogicInEachLibrarysUnit) {
  LibertyCell ours = leakCell("leak_ours_pw.lib"), shipped = leakCell("leak_shipped_nw.lib");
  // Each header's own unit: 5000 pW and 4.0 nW are both in W here.
  EXPECT_NEAR(ours.leakage.back().power, 5e-9, 1e-21);
  EXPECT_NEAR(shipped.leakage.front().power, 4e-9, 1e-21);
  auto v = compareLeakageWithShipped(ours, shipped);
  ASSERT_EQ(v.size(), 5u);
  // One sample per shipped state, in the shipped order, named by the shipped when (ours beside
  // where it is spelled otherwise).
  EXPECT_EQ(v[0].arc, "!A&B (ours B&!A)");
  EXPECT_NEAR(sampleAt(v, "leakage_power", "!A&B (ours B&!A)").error, 0.25, 1e-12);
  EXPECT_NEAR(sampleAt(v, "leakage_power", "!A&!B (ours A' B')").error, 0.10, 1e-12);
  EXPECT_NEAR(sampleAt(v, "leakage_power", "A&B (ours (A*B))").error, 0.10, 1e-12);
  EXPECT_NEAR(sampleAt(v, "leakage_power", "A&!B (ours A*!B)").error, 0.50, 1e-12);
  const ErrorSample& cell = sampleAt(v, "cell_leakage_power", "cell");
  EXPECT_NEAR(cell.error, 0.10, 1e-12);
  EXPECT_NEAR(cell.table, 1.53e-9, 1e-21);
  EXPECT_NEAR(cell.reference, 1.7e-9, 1e-21);
  // Layer 1 takes them in its one comparison, routed to the shipped-median bounds.
  auto all = compareWithShipped(ours, shipped);
  auto sum = summarize(all);
  ASSERT_TRUE(sum.count("leakage_power"));
  EXPECT_NEAR(sum.at("leakage_power").median, 0.175, 1e-12);   // 0.10 0.10 0.25 0.50
  EXPECT_NEAR(sum.at("cell_leakage_power").median, 0.10, 1e-12);
  EXPECT_EQ(layer1Bound("leakage_power", "plain").name, "shipped_median_plain");
  EXPECT_EQ(layer1Bound("cell_leakage_power", "extracted").name, "shipped_median_extracted");
}

// The worst state is the largest error whichever order either side lists its states in.
TEST(CheckLayer1, WorstLeakageStateIsTheLargestInEitherOrder) {
  LibertyCell ours = leakCell("leak_ours_pw.lib"), shipped = leakCell("leak_shipped_nw.lib");
  for (int order = 0; order < 2; ++order) {
    if (order == 1) {
      std::reverse(ours.leakage.begin(), ours.leakage.end());
      std::reverse(shipped.leakage.begin(), shipped.leakage.end());
    }
    auto v = compareLeakageWithShipped(ours, shipped);
    auto sum = summarize(v);
    EXPECT_NEAR(sum.at("leakage_power").worst, 0.50, 1e-12) << order;
    EXPECT_EQ(sum.at("leakage_power").worstSample->arc, "A&!B (ours A*!B)") << order;
    EXPECT_NEAR(sum.at("leakage_power").median, 0.175, 1e-12) << order;
  }
}

// The signed median keeps the direction the judged |error| drops: ours below the shipped is
// negative, whichever order the samples come in.
TEST(CheckLayer1, SignedMedianKeepsWhichSideIsHigherInEitherOrder) {
  auto at = [](double ours, double shipped) {
    ErrorSample s;
    s.kind = "leakage_power";
    s.table = ours;
    s.reference = shipped;
    return s;
  };
  std::vector<ErrorSample> v = {at(0.5, 1), at(0.8, 1), at(3, 1)};   // -50 %, -20 %, +200 %
  EXPECT_NEAR(signedMedians(v).at("leakage_power"), -0.2, 1e-12);
  std::reverse(v.begin(), v.end());
  EXPECT_NEAR(signedMedians(v).at("leakage_power"), -0.2, 1e-12);
  v.push_back(at(1.1, 1));   // even count: the mean of the middle two, -20 % and +10 %
  EXPECT_NEAR(signedMedians(v).at("leakage_power"), -0.05, 1e-12);
  std::reverse(v.begin(), v.end());
  EXPECT_NEAR(signedMedians(v).at("all"), -0.05, 1e-12);
}

TEST(CheckLayer1, LeakageStateOnOneSideOnlyFails) {
  LibertyCell lacking = leakCell("leak_ours_missing_state.lib"), shipped = leakCell("leak_shipped_nw.lib");
  try {
    compareLeakageWithShipped(lacking, shipped);
    ADD_FAILURE() << "a shipped state ours lacks was compared";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 750) << e.what();
    EXPECT_NE(std::string(e.what()).find("\"A&!B\""), std::string::npos) << e.what();
  }
  // The other way round: a state of ours the shipped cell lacks.
  try {
    compareLeakageWithShipped(shipped, lacking);
    ADD_FAILURE() << "a state of ours the shipped cell lacks was compared";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 751) << e.what();
    EXPECT_NE(std::string(e.what()).find("\"A&!B\""), std::string::npos) << e.what();
  }
  // Through layer 1's one comparison too: never left out.
  EXPECT_EQ(errorId([&] { compareWithShipped(lacking, shipped); }), 750);
}

TEST(CheckLayer1, LeakageWithoutItsUnitIsNeverRead) {
  try {
    leakCell("leak_no_unit.lib");
    ADD_FAILURE() << "leakage read without a leakage_power_unit";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 457) << e.what();
    EXPECT_NE(std::string(e.what()).find("leak_nor2"), std::string::npos) << e.what();
  }
}

TEST(CheckLayer1, LeakageComparisonsThatCannotRunFail) {
  const LibertyCell ours = leakCell("leak_ours_pw.lib"), shipped = leakCell("leak_shipped_nw.lib");
  LibertyCell noCell = ours;
  noCell.cellLeakagePower.reset();
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(noCell, shipped); }), 752);
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(ours, noCell); }), 752);
  LibertyCell twice = ours;
  twice.leakage.push_back({"!B&!A", 1e-12});   // the same inputs as A' B'
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(twice, shipped); }), 753);
  LibertyCell zero = shipped;
  zero.leakage[1].power = 0;
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(ours, zero); }), 754);
  LibertyCell none = ours;
  none.leakage.clear();
  LibertyCell noneShipped = shipped;
  noneShipped.leakage.clear();
  // A side with no state at all (the kit's hdll ss_n40C_1v44 for most cells): named as such.
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(none, noneShipped); }), 756);
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(none, shipped); }), 756);
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(ours, noneShipped); }), 756);
  LibertyCell garbled = ours;
  garbled.leakage[0].when = "A&&B";
  EXPECT_EQ(errorId([&] { compareLeakageWithShipped(garbled, shipped); }), 459);
}
