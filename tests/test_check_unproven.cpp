// What check and char do with data/unproven.md, the one list of configurations not proven: a
// check outside its bound that a row names by its text is a listed miss (counted apart, check
// does not fail for it), any other fails check, a listed check that passes says its row can
// leave, char refuses a listed configuration by row and value, and a garbled row is an error,
// never dropped. The repository's list and UNMET.md hold the same rows. On made-up lists
// (tests/cases/unproven/) and findings judged by the real bounds; no simulator.
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"
#include "verify/unmet.hpp"
#include "verify/unproven.hpp"

#include <gtest/gtest.h>
#include <regex>

using namespace obleff;
using obleff::test::expectError;

namespace {

std::vector<UnprovenRow> fixture() { return readUnproven(test::casePath("unproven/list.md")); }

Finding extracted(const std::string& corner, const std::string& kind, double median) {
  return judge(boundOf(BoundId::ShippedMedianExtracted), "layer 1 hd " + corner + " extracted " + kind, median);
}


} // namespace

TEST(CheckUnproven, ReadsEveryRowOfTheList) {
  auto rows = fixture();
  ASSERT_EQ(rows.size(), 5u);
  EXPECT_EQ(rows[0].checkText(), "layer 1 hd ff_100C_1v95 extracted cell_rise");
  EXPECT_EQ(rows[0].measured, "28.74 %");
  EXPECT_EQ(rows[2].checkText(), "layer 1 hdll ss_n40C_1v44 plain leakage_power: a reference");
  EXPECT_EQ(rows[3].models, "binned");
  EXPECT_FALSE(rows[3].stress);
  // A check of the new corner: layer 2's text names no corner; the row's corner is the run's.
  EXPECT_EQ(rows[4].checkText(), "layer 2 hd on-grid fall_power");
  // The repository's own list reads.
  EXPECT_FALSE(readUnproven(defaultUnprovenPath()).empty());
}

TEST(CheckUnproven, AGarbledOrMissingListIsAnErrorNeverAShorterList) {
  for (const char* name : {"garbled_cells", "garbled_extra", "garbled_netlist", "garbled_measured", "garbled_id",
                           "garbled_stress", "garbled_corner", "garbled_library"}) {
    SCOPED_TRACE(name);
    std::string p = test::casePath(std::string("unproven/") + name + ".md");
    expectError([&] { readUnproven(p); }, 762, p + ":7");
  }
  expectError([] { readUnproven(test::casePath("unproven/twice.md")); }, 763, "layer 1 hd tt_025C_1v80 extracted cell_rise");
  expectError([] { readUnproven("/nonexistent/unproven.md"); }, 760, "/nonexistent/unproven.md");
  expectError([] { readUnproven(test::casePath("cells.txt")); }, 761, "cells.txt");
}

TEST(CheckUnproven, AnUnlistedFailureFailsCheck) {
  std::vector<Finding> f = {extracted("ss_n40C_1v44", "cell_fall", 0.1757)};
  ASSERT_FALSE(f[0].ok);
  auto listed = listedBy(f, fixture());
  EXPECT_EQ(listed[0], "");
  EXPECT_EQ(resultWord(f[0], listed[0]), "fail");
  EXPECT_EQ(resultText(f[0], listed[0]), "**FAIL**");
  EXPECT_EQ(tally(f, listed).failed, 1u);   // check exits non-zero (error 713)
  EXPECT_EQ(tally(f, listed).line(), "0 passed, 0 listed misses, 1 failed");
}

TEST(CheckUnproven, AListedMissIsReportedWithItsValueAndDoesNotFailCheck) {
  std::vector<Finding> f = {extracted("ff_100C_1v95", "cell_rise", 0.2874), extracted("tt_025C_1v80", "cell_rise", 0.2008),
                            extracted("tt_025C_1v80", "fall_transition", 0.05)};
  auto listed = listedBy(f, fixture());
  EXPECT_EQ(listed, (std::vector<std::string>{"U1", "U1", ""}));
  EXPECT_EQ(resultWord(f[0], listed[0]), "listed miss U1");
  EXPECT_EQ(resultText(f[0], listed[0]), "listed miss (U1)");
  EXPECT_EQ(f[0].value, "28.74 %");   // the measured value stays in the report
  CheckTally t = tally(f, listed);
  EXPECT_EQ(t.failed, 0u);            // check exits 0
  EXPECT_EQ(t.listed, 2u);
  EXPECT_EQ(t.line(), "1 passed, 2 listed misses (not proven: row U1), 0 failed");
  EXPECT_TRUE(t.metNotes.empty());
}

TEST(CheckUnproven, AListedCheckThatPassesSaysItsRowCanLeave) {
  std::vector<Finding> f = {judge(boundOf(BoundId::ShippedMedianExtracted), "layer 1 hd ff_100C_1v95 extracted cell_rise",
                                  0.0999),
                            extracted("tt_025C_1v80", "cell_rise", 0.2008)};
  auto listed = listedBy(f, fixture());
  EXPECT_EQ(resultText(f[0], listed[0]), "pass; listed as U1: its row can leave");
  CheckTally t = tally(f, listed);
  EXPECT_EQ(t.line(), "1 passed, 1 listed misses (not proven: row U1), 0 failed");
  ASSERT_EQ(t.metNotes.size(), 1u);
  EXPECT_EQ(t.metNotes[0], "listed U1 passes: its row can leave (layer 1 hd ff_100C_1v95 extracted cell_rise: 9.99 %)");
}

// A row names one check by its whole text: never a longer or shorter one, never another library.
TEST(CheckUnproven, ARowListsOnlyTheCheckItNames) {
  auto rows = fixture();
  for (const char* what : {"layer 1 hd ff_100C_1v95 extracted cell_rise_x", "layer 1 hd ff_100C_1v95 extracted cell_ris",
                           "layer 1 hdll ff_100C_1v95 extracted cell_rise", "layer 1 hd ff_100C_1v95 plain cell_rise",
                           "layer 2 hd on-grid cell_rise", ""})
    EXPECT_EQ(listedBy({Finding{what, false, "", ""}}, rows)[0], "") << what;
}

// char's refusal: the configuration matches on every term; one term changed matches nothing.
TEST(CheckUnproven, CharRefusesAListedConfigurationByRowAndValue) {
  auto rows = fixture();
  auto at = [&](const std::string& lib, const std::string& netlist, const std::string& models, bool stress,
                const std::string& process, double temp, double vdd) {
    return unprovenRowsFor(rows, lib, netlist, models, stress, process, temp, vdd);
  };
  auto hit = at("hd", "extracted", "combined", true, "ff", 100, 1.95);
  ASSERT_EQ(hit.size(), 1u);
  expectError([&] { refuseUnproven(hit, "list.md"); }, 764, "U1 `layer 1 hd ff_100C_1v95 extracted cell_rise` 28.74 %");
  EXPECT_NO_THROW(refuseUnproven({}, "list.md"));
  EXPECT_TRUE(at("hdll", "extracted", "combined", true, "ff", 100, 1.95).empty());
  EXPECT_TRUE(at("hd", "plain", "combined", true, "ff", 100, 1.95).empty());
  EXPECT_TRUE(at("hd", "extracted", "binned", true, "ff", 100, 1.95).empty());
  EXPECT_TRUE(at("hd", "extracted", "combined", false, "ff", 100, 1.95).empty());
  EXPECT_TRUE(at("hd", "extracted", "combined", true, "tt", 100, 1.95).empty());
  EXPECT_TRUE(at("hd", "extracted", "combined", true, "ff", 25, 1.95).empty());
  EXPECT_TRUE(at("hd", "extracted", "combined", true, "ff", 100, 1.8).empty());
  EXPECT_EQ(at("hdll", "plain", "combined", true, "ss", -40, 1.44).size(), 1u);
  EXPECT_EQ(at("hd", "plain", "binned", false, "tt", 25, 1.8).size(), 1u);
  EXPECT_EQ(at("hd", "plain", "combined", true, "tt", 25, 0.19).size(), 1u);
  EXPECT_TRUE(at("hd", "plain", "combined", true, "tt", 25, 0.2).empty());
  EXPECT_TRUE(at("hdll", "plain", "combined", true, "tt", 25, 0.19).empty());
}

// Devices listed at one corner are not proven at any (issue 41: `--vdd 1.8` was refused and
// `--vdd 1.79` wrote the same devices unmarked): every row of the devices, whatever its corner,
// goes into the mark char writes and warns with; one term of the devices changed, none does.
TEST(CheckUnproven, DevicesListedAtOneCornerAreMarkedAtEveryCorner) {
  auto rows = fixture();
  auto of = [&](const std::string& lib, const std::string& netlist, const std::string& models, bool stress) {
    return unprovenRowsOfDevices(rows, lib, netlist, models, stress);
  };
  auto hd = of("hd", "extracted", "combined", true);
  ASSERT_EQ(hd.size(), 2u);   // U1 at ff_100C_1v95 and at tt_025C_1v80
  std::string mark = notProvenMark(hd, "list.md");
  EXPECT_EQ(mark, "NOT PROVEN: these devices (hd extracted netlists, combined models, stress on) miss their bounds "
                  "where list.md measured them: U1 `layer 1 hd ff_100C_1v95 extracted cell_rise` 28.74 %; U1 `layer 1 "
                  "hd tt_025C_1v80 extracted cell_rise` 20.08 %");
  EXPECT_EQ(notProvenMark({}, "list.md"), "");
  EXPECT_TRUE(of("hdll", "extracted", "combined", true).empty());
  EXPECT_TRUE(of("hd", "extracted", "binned", true).empty());
  EXPECT_TRUE(of("hd", "extracted", "combined", false).empty());
  EXPECT_EQ(of("hd", "plain", "combined", true).size(), 1u);   // U4, a row of the new corner
  EXPECT_EQ(of("hd", "plain", "binned", false).size(), 1u);
  EXPECT_EQ(of("hdll", "plain", "combined", true).size(), 1u);
  // The repository's own list: both netlist kinds of both libraries with the default devices.
  const auto own = readUnproven(defaultUnprovenPath());
  for (const char* lib : {"hd", "hdll"})
    for (const char* netlist : {"plain", "extracted"})
      EXPECT_FALSE(unprovenRowsOfDevices(own, lib, netlist, "combined", true).empty()) << lib << " " << netlist;
}

// The one list and UNMET.md hold the same rows: each listed check stands verbatim, with its
// value, in the UNMET.md row of the same id, and each check an UNMET.md row names is listed.
TEST(CheckUnproven, TheListAndUnmetHoldTheSameRows) {
  const auto list = readUnproven(defaultUnprovenPath());
  const auto unmet = readUnmet(std::string(OBLEFF_SOURCE_DIR) + "/UNMET.md");
  for (const auto& r : list) {
    const UnmetRow* u = rowListing(unmet, r.checkText());
    ASSERT_NE(u, nullptr) << "data/unproven.md row " << r.id << " `" << r.checkText() << "` is in no UNMET.md row";
    EXPECT_EQ(u->id, r.id) << r.checkText();
    EXPECT_NE(u->measured.find(r.measured), std::string::npos)
        << r.id << " `" << r.checkText() << "`: UNMET.md's measured cell lacks " << r.measured;
  }
  const std::regex check("`(layer [12] [^`]+)`");
  for (const auto& u : unmet)
    for (auto m = std::sregex_iterator(u.what.begin(), u.what.end(), check); m != std::sregex_iterator(); ++m) {
      std::string text = (*m)[1];
      bool listed = std::any_of(list.begin(), list.end(), [&](const UnprovenRow& r) { return r.checkText() == text; });
      EXPECT_TRUE(listed) << "UNMET.md " << u.id << " names `" << text << "`, which data/unproven.md does not list";
    }
}

// UNMET.md as scripts/unmet.sh reads it.
TEST(CheckUnproven, ReadsUnmetAsUnmetShReadsIt) {
  auto rows = readUnmet(test::casePath("unmet/check_unmet.md"));
  ASSERT_EQ(rows.size(), 3u);   // scripts/unmet.sh rows counts 3 too (Scripts.UnmetRowsCountsZeroOneAndThreeRows)
  EXPECT_EQ(rows[0].id, "U1");
  EXPECT_EQ(rows[1].what, "`layer 1 hd tt_025C_1v80 plain capacitance` | listed, and it passes");
  EXPECT_EQ(readUnmet(test::casePath("unmet/unmet_0.md")).size(), 0u);
  EXPECT_EQ(rowListing(rows, "layer 2 hdll off-grid cell_rise"), nullptr);      // U3 names cell_rise_x
  EXPECT_NE(rowListing(rows, "layer 2 hdll off-grid cell_rise_x"), nullptr);
  EXPECT_EQ(rowListing(rows, "layer 1 hd tt_025C_1v80 plain cap"), nullptr);    // a part of a word
  EXPECT_EQ(rowListing(rows, ""), nullptr);
  for (auto [file, id] : {std::pair{std::string("/nonexistent/UNMET.md"), 740}, {test::casePath("cells.txt"), 741}})
    expectError([&] { readUnmet(file); }, id, file);
}

TEST(CheckUnproven, AGarbledUnmetRowIsAnErrorNamingFileAndLine) {
  // unmet_garbled.md is unmet_3.md with one pipe lost in row U2 (line 10): read as two rows, the
  // row's check would stand in another column or none, without a word.
  const std::string file = test::casePath("unmet/unmet_garbled.md");
  expectError([&] { readUnmet(file); }, 934, file + ":10: a row of the UNMET table that does not parse");
  EXPECT_EQ(readUnmet(test::casePath("unmet/unmet_3.md")).size(), 3u);   // the clean copy reads
}
