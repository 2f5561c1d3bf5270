// What every Liberty obleff writes must carry, read back from the file as a consumer reads it
// (issue 44: a max_capacitance 1000 times too small passed every test and the landing check):
// each output pin with timing tables has max_transition and max_capacitance equal to the last
// index_1 and index_2 of its own tables (the largest over them, docs/char.md "Index grids"),
// and the header carries the thresholds and slew_derate_from_library of the library's shipped
// header. Judged by the written_limits bound (src/verify/bounds.cpp).
#pragma once
#include "kit/corner.hpp"
#include "verify/bounds.hpp"

#include <string>
#include <vector>

namespace obleff {

struct WrittenLimits {
  int pins = 0;                   // output pins with timing tables
  double worstTransition = 0;     // max over pins of |max_transition / last index_1 - 1|
  double worstCapacitance = 0;    // max over pins of |max_capacitance / last index_2 - 1|
  double worstHeader = 0;         // max over thresholds and the derate of |written / shipped - 1|
  std::string transitionAt, capacitanceAt, headerAt;   // where each worst is, with both values
};

// The written file against its own tables and `shipped` (a shipped header of the same library).
// A limit or a threshold missing from the written file is an infinite miss, named; a pin with
// tables and without a limit, the same. Errors: 488 a file with no output pin with timing tables.
WrittenLimits readWrittenLimits(const std::string& libertyPath, const LibertyHeader& shipped);

// The three findings of a written file (max_transition, max_capacitance, header), each judged
// by written_limits: "<what> max_capacitance" and so on.
std::vector<Finding> writtenLimitsFindings(const std::string& libertyPath, const LibertyHeader& shipped,
                                           const std::string& what);

} // namespace obleff
