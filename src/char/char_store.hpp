// Where char results live: the corner a command works at (--vdd mep|volts, --temp,
// --process) and what `char` wrote there, which `effort` and `check` read.
#pragma once
#include "char/grid.hpp"
#include "kit/kit.hpp"
#include "liberty/model.hpp"
#include <string>

namespace obleff {

struct CornerChoice {
  std::string vdd = "mep", process = "tt", out = "results";
  std::string netlist = "plain";   // plain | extracted (Magic): char results are kept apart
  double temp = 25;
};

// VDD of a library at the chosen corner: volts, or the stored `obleff mep` result of its inv_1
// (with the library's devices and the same netlist kind).
double resolveVdd(const CornerChoice& c, const CellLibrary& lib);
// hd_tt_25C_0.202v: the folder and (after "obleff_") the library name of a char run;
// hd_tt_25C_1.800v_extracted for cells re-extracted from their layouts, then the devices'
// tag (hd_tt_25C_1.800v_nostress).
std::string charTag(const CellLibrary& lib, const std::string& process, double temp, double vdd,
                    const std::string& netlist = "plain");
std::string charDirectory(const std::string& out, const std::string& tag);
std::string charLibertyPath(const std::string& out, const std::string& tag);

// The corner.json a char run writes beside its Liberty (what the cells were simulated at).
void readCornerJson(const std::string& path, std::string* lib, Corner* c, GridSpec* g, double* loadPerDrive,
                    std::string* netlist = nullptr, Devices* devices = nullptr);

// The header of the Liberty a char run writes (header.lib): operating_conditions named
// and valued as the corner, its thresholds and derate in percent, the provenance comment.
LibertyLibrary headerModel(const std::string& name, const Corner& c, const std::string& provenance);

// What `char` wrote for a library at the chosen corner (Liberty model, corner.json), or an
// error naming the `obleff char` command to run first.
struct CharacterisedCorner {
  LibertyLibrary model;
  Corner corner;
  std::string path;
};
CharacterisedCorner loadCharacterisedCorner(const CornerChoice& c, const CellLibrary& lib);

} // namespace obleff
