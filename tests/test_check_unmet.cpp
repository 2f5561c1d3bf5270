// check reads UNMET.md: a failed check that a row's what names verbatim is unmet (counted
// apart, check does not fail for it), an unlisted failure fails check, and a listed check that
// passes gives the note that its row can go. On a made-up UNMET file
// (tests/cases/unmet/check_unmet.md) and findings judged by the real bounds; no simulator.
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"
#include "verify/unmet.hpp"

#include <gtest/gtest.h>

using namespace obleff;

namespace {

std::vector<UnmetRow> fixture() { return readUnmet(test::casePath("unmet/check_unmet.md")); }

// Findings as check judges them: layer 1 medians against their bounds.
Finding extracted(const std::string& corner, const std::string& kind, double median) {
  return judge(boundOf(BoundId::ShippedMedianExtracted), "layer 1 hd " + corner + " extracted " + kind, median);
}

// The row listing a finding, its result (as layer1.csv writes it) and its report text.
void expectResult(const Finding& f, const std::string& listedBy, const std::string& row, const std::string& word,
                  const std::string& text) {
  EXPECT_EQ(listedBy, row) << f.what;
  EXPECT_EQ(resultWord(f, listedBy), word) << f.what;
  EXPECT_EQ(resultText(f, listedBy), text) << f.what;
}

} // namespace

TEST(CheckUnmet, ReadsTheTableAsUnmetShReadsIt) {
  auto rows = fixture();
  ASSERT_EQ(rows.size(), 3u);   // scripts/unmet.sh rows counts 3 too (Scripts.UnmetRowsCountsZeroOneAndThreeRows)
  EXPECT_EQ(rows[0].id, "U1");
  EXPECT_EQ(rows[2].id, "U3");
  // An escaped pipe stays inside its cell.
  EXPECT_EQ(rows[1].what, "`layer 1 hd tt_025C_1v80 plain capacitance` | listed, and it passes");
  EXPECT_EQ(readUnmet(test::casePath("unmet/unmet_0.md")).size(), 0u);
  // The repository's own list reads.
  EXPECT_FALSE(readUnmet(std::string(OBLEFF_SOURCE_DIR) + "/UNMET.md").empty());
  for (auto [file, id] : {std::pair{std::string("/nonexistent/UNMET.md"), 740}, {test::casePath("cells.txt"), 741}}) {
    try {
      readUnmet(file);
      ADD_FAILURE() << file << " was read as a list";
    } catch (const Error& e) {
      EXPECT_EQ(e.id(), id) << e.what();
      EXPECT_NE(std::string(e.what()).find(file), std::string::npos) << e.what();
    }
  }
}

TEST(CheckUnmet, AnUnlistedFailureFailsCheck) {
  std::vector<Finding> f = {extracted("tt_025C_1v80", "cell_fall", 0.1757)};
  ASSERT_FALSE(f[0].ok);
  auto listed = listedBy(f, fixture());
  expectResult(f[0], listed[0], "", "fail", "**FAIL**");
  EXPECT_EQ(tally(f, listed, {}).failed, 1u);   // check exits non-zero (error 713)
  EXPECT_EQ(tally(f, listed, {}).line(), "0 passed, 0 unmet, 1 failed");
}

TEST(CheckUnmet, AListedFailureIsUnmetWithItsValueAndDoesNotFailCheck) {
  std::vector<Finding> f = {extracted("tt_025C_1v80", "cell_rise", 0.2008), extracted("ss_n40C_1v44", "cell_rise", 0.1498),
                            extracted("tt_025C_1v80", "fall_transition", 0.05)};
  auto listed = listedBy(f, fixture());
  EXPECT_EQ(listed, (std::vector<std::string>{"U1", "U1", ""}));
  expectResult(f[0], listed[0], "U1", "unmet U1", "unmet (U1)");
  EXPECT_EQ(f[0].value, "20.08 %");   // the measured value stays in the report
  // A planted fault missed is a failure whatever the list says; one caught counts as passed.
  Finding caughtFault = caught(boundOf(BoundId::OnGrid), "layer 1 hd tt_025C_1v80 extracted cell_rise", 0.2);
  CheckTally t = tally(f, listed, {caughtFault});
  EXPECT_EQ(t.failed, 0u);   // check exits 0
  EXPECT_EQ(t.unmet, 2u);
  EXPECT_EQ(t.line(), "2 passed, 2 unmet (UNMET.md row U1), 0 failed");
  EXPECT_TRUE(t.metNotes.empty());
  Finding missed = caughtFault;
  missed.ok = false;
  EXPECT_EQ(tally(f, listed, {missed}).failed, 1u);
}

TEST(CheckUnmet, AListedCheckThatPassesGivesTheNoteThatItsRowCanGo) {
  std::vector<Finding> f = {judge(boundOf(BoundId::ShippedMedianPlain), "layer 1 hd tt_025C_1v80 plain capacitance", 0.03),
                            extracted("tt_025C_1v80", "cell_rise", 0.2008)};
  auto listed = listedBy(f, fixture());
  expectResult(f[0], listed[0], "U2", "pass", "pass; met: UNMET row U2 can go");
  CheckTally t = tally(f, listed, {});
  EXPECT_EQ(t.line(), "1 passed, 1 unmet (UNMET.md row U1), 0 failed");   // a note, not a failure
  ASSERT_EQ(t.metNotes.size(), 1u);
  EXPECT_EQ(t.metNotes[0], "met: UNMET row U2 can go (layer 1 hd tt_025C_1v80 plain capacitance: 3.00 %)");
}

// As unmet.sh matches a test's name: whole words, never a part of a longer name, and only in
// the table's what column.
TEST(CheckUnmet, ARowListsAFindingByItsWholeTextOnly) {
  auto rows = fixture();
  EXPECT_EQ(rowListing(rows, "layer 2 hdll off-grid cell_rise"), nullptr);      // U3 names cell_rise_x
  EXPECT_NE(rowListing(rows, "layer 2 hdll off-grid cell_rise_x"), nullptr);
  EXPECT_EQ(rowListing(rows, "layer 2 hd off-grid cell_fall"), nullptr);        // below the table
  EXPECT_EQ(rowListing(rows, "layer 1 hd tt_025C_1v80 plain cap"), nullptr);    // a part of a word
  EXPECT_EQ(rowListing(rows, "10 %"), nullptr);                                 // another column
  EXPECT_EQ(rowListing(rows, ""), nullptr);
  EXPECT_EQ(rowListing(rows, "layer 1 hd ss_n40C_1v44 extracted cell_rise")->id, "U1");
}

TEST(CheckUnmet, AGarbledRowIsAnErrorNamingFileAndLine) {
  // unmet_garbled.md is unmet_3.md with one pipe lost in row U2 (line 10): read as two rows, U2's
  // failure would be counted failed (or another check unmet) without a word.
  const std::string file = test::casePath("unmet/unmet_garbled.md");
  try {
    readUnmet(file);
    ADD_FAILURE() << file << " was read";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 934) << e.what();
    EXPECT_EQ(std::string(e.what()).rfind(file + ":10: a row of the UNMET table that does not parse", 0), 0u) << e.what();
  }
  EXPECT_EQ(readUnmet(test::casePath("unmet/unmet_3.md")).size(), 3u);   // the clean copy reads
}
