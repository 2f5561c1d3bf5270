// UNMET.md as the tests read it: the one table of what obleff does not meet yet (header
// `| id | what | bound | measured | why | since |`, the table scripts/unmet.sh reads). It
// excuses no check: a test keeps its accuracy rows equal to data/unproven.md (verify/unproven.hpp).
#pragma once
#include "verify/bounds.hpp"

#include <string>
#include <vector>

namespace obleff {

struct UnmetRow {
  std::string id;     // U1
  std::string what;   // the what cell, an escaped pipe (\|) read as |
  std::string measured;
};

// The rows of the table (none when it has none); error 740 when the file cannot be read, 741
// when it holds no such table, 934 (naming file and line) for a row that does not parse: not six
// cells, an id that is not U<n>, or an empty what.
std::vector<UnmetRow> readUnmet(const std::string& path);

// The first row whose `what` holds the finding's text verbatim, as whole words (as unmet.sh
// matches a test name: "layer 1 hd tt_025C_1v80 plain capacitance" is not listed by a row
// naming "... plain capacitance_x", nor "layer 1 hd ..." by "layer 1 hdll ..."); nullptr if none.
const UnmetRow* rowListing(const std::vector<UnmetRow>& rows, const std::string& findingWhat);

} // namespace obleff
