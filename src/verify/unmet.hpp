// UNMET.md as `check` reads it: the one table of what obleff does not meet yet (header
// `| id | what | bound | measured | why | since |`, the table scripts/unmet.sh reads). A check
// that fails while a row lists it is unmet, not a failure: the rule unmet.sh applies to a
// skipped test, applied to check's findings.
#pragma once
#include "verify/bounds.hpp"

#include <string>
#include <vector>

namespace obleff {

struct UnmetRow {
  std::string id;     // U1
  std::string what;   // the what cell, an escaped pipe (\|) read as |
};

// The rows of the table (none when it has none); error 740 when the file cannot be read, 741
// when it holds no such table, 934 (naming file and line) for a row that does not parse: not six
// cells, an id that is not U<n>, or an empty what.
std::vector<UnmetRow> readUnmet(const std::string& path);

// The first row whose `what` holds the finding's text verbatim, as whole words (as unmet.sh
// matches a test name: "layer 1 hd tt_025C_1v80 plain capacitance" is not listed by a row
// naming "... plain capacitance_x", nor "layer 1 hd ..." by "layer 1 hdll ..."); nullptr if none.
const UnmetRow* rowListing(const std::vector<UnmetRow>& rows, const std::string& findingWhat);

// Per finding, the id of the row listing it ("" where none does).
std::vector<std::string> listedBy(const std::vector<Finding>& findings, const std::vector<UnmetRow>& rows);

// A finding's result, given the row listing it (or ""): "pass", "fail" or "unmet U1" (a
// failure a row lists).
std::string resultWord(const Finding& f, const std::string& row);
// As the report prints it: "pass", "**FAIL**", "unmet (U1)", and for a listed finding that
// passes "pass; met: UNMET row U1 can go".
std::string resultText(const Finding& f, const std::string& row);

// The closing count: findings that pass, fail while listed (unmet) or fail unlisted, and the
// planted faults (caught counts as passed, missed as failed: no row can list a missed fault).
struct CheckTally {
  size_t passed = 0, unmet = 0, failed = 0;
  std::vector<std::string> unmetRows;   // the rows behind the unmet findings, each once
  std::vector<std::string> metNotes;    // "met: UNMET row U1 can go (<what>: <value>)"
  // "N passed, M unmet (UNMET.md rows U1, U2), K failed".
  std::string line() const;
};
CheckTally tally(const std::vector<Finding>& findings, const std::vector<std::string>& listed,
                 const std::vector<Finding>& faults);

} // namespace obleff
