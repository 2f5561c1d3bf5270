// Cell twins: the same cell in each library, or a same-function substitute.
#pragma once
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include <map>
#include <string>
#include <vector>

namespace obleff {

// A cell list file: one short name a line ("inv_2"), '#' comments.
std::vector<std::string> readCellList(const std::string& path);

struct TwinEntry {
  std::string requested;                       // "inv_2"
  std::map<std::string, std::string> cellByLib; // "hd" -> "sky130_fd_sc_hd__inv_2"
  std::map<std::string, std::string> noteByLib; // substitution notes
};

// Netlists are read once and shared by whoever asks (readers are costly on big kits), as
// the library's device choice asks: without sa/sb/sd under `--no-stress`.
const CellNetlist& libraryNetlist(const CellLibrary& lib);

std::vector<TwinEntry> findTwins(const std::vector<const CellLibrary*>& libs,
                                 const std::vector<std::string>& cells);

} // namespace obleff
