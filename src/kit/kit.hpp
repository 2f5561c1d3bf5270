// Where each library of the kit lies. Files are read where they lie, never copied.
#pragma once
#include <string>
#include <vector>

namespace obleff {

struct CellLibrary {
  std::string name;          // "hd", "hdll"
  std::string cellPrefix;    // "sky130_fd_sc_hd__"
  std::string libertyDir;    // shipped Liberty files (reference only)
  std::string libertySuffix; // ".lib" or ".lib.gz"
  std::string netlistPath;   // hd SPICE or hdll CDL
  bool netlistIsCdl = false;
  std::string lefPath;
  std::string verilogPath;
  std::string magDir;        // hd layouts (Magic)
  std::string gdsPath;       // hdll layouts

  std::string fullCellName(const std::string& shortName) const;
  std::vector<std::string> shippedLibertyFiles() const;   // sorted
  // The shipped Liberty of a corner (tt_025C_1v80), whether or not it exists.
  std::string shippedLibertyPath(const std::string& corner) const;
};

struct Kit {
  std::string name;          // "sky130A"
  std::string pdkRoot;
  std::string modelLib;      // libs.tech/combined/sky130.lib.spice
  std::string spinit;        // libs.tech/combined/spinit
  std::string magicrc;
  std::vector<CellLibrary> libraries;

  const CellLibrary& library(const std::string& name) const;
};

// Reads $PDK_ROOT; errors name the kit and what to set.
Kit openKit(const std::string& kitName = "sky130A");
// "hd,hdll" -> libraries, each checked to exist in the kit.
std::vector<const CellLibrary*> selectLibraries(const Kit& kit, const std::string& list);

} // namespace obleff
