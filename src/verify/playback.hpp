// Layer 3's input: the CSV `obleff effort` writes, one row per arc and edge, read by its
// column names. No row, a missing column or a value that is not a number is an error, never a
// layer with nothing to judge.
#pragma once
#include <string>
#include <vector>

namespace obleff {

struct PlaybackRow {
  std::string library, cell, arc, edge, g, p;   // g and p as effort printed them
  double fitResidual = 0, heldOutWorst = 0;      // fractions
};

// Errors: 715 a row without one of the columns, or a residual that is not a finite number; 717
// a file with no row (and readCsv's own for a file that cannot be read).
std::vector<PlaybackRow> readPlaybackRows(const std::string& csvPath);

} // namespace obleff
