// `obleff char` as a call: `check` measures the configurations data/unproven.md lists (which
// the char command refuses) through the same run, in its own folder.
#pragma once
#include "char/char_store.hpp"
#include "char/grid.hpp"

#include <string>
#include <vector>

namespace obleff {

struct CharCommand {
  std::string libs = "hd,hdll", cells = std::string(OBLEFF_SOURCE_DIR) + "/tests/cases/cells.txt";
  CornerChoice corner;
  bool liberateStyle = false;
  double target = kDefaultGridTarget;
  int maxPoints = 32;
  std::string indexFrom;   // a shipped corner whose tables' index points are simulated
  std::string cornerFile, cell, fragment;   // char-cell
  // Set by `check` alone, for a configuration data/unproven.md lists: said in the Liberty's
  // header, so that the file never reads as a proven one.
  std::string notProven;
  // The list of configurations not proven (data/unproven.md; check's --unproven): devices it
  // names at any corner are marked NOT PROVEN in every Liberty written of them (notProvenMark).
  std::string unprovenList;
};

// The char command's run, without its refusal of listed configurations: probes, writes the
// Makefile, runs make. Returns the Liberty paths written.
std::vector<std::string> runCharacterisation(const CharCommand& o);

} // namespace obleff
