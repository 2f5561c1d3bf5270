// Where each library of the kit lies. Files are read where they lie, never copied.
#pragma once
#include <string>
#include <vector>

namespace obleff {

// Which of the kit's device descriptions a run simulates: the model set and whether each
// device keeps its layout stress parameters (sa, sb, sd: BSIM4's length of diffusion, which
// moves the hvt pfet's |Vth| by ~0.11 V at a cell's 0.26 um). Every device has junction geometry
// (no choice: without it BSIM4 gives each junction a fixed 1e-14 A). All of it reaches every
// deck's text, hence every cache key; the tag keeps results apart, describe() goes in headers
// and reports.
struct Devices {
  std::string models = "combined";  // combined (libs.tech/combined) | binned (libs.tech/ngspice)
  bool stress = true;               // false: sa/sb/sd dropped, the devices of obleff <= 0.7
  // "_jct" for the default; "_binned_jct", "_nostress_jct", "_binned_nostress_jct" otherwise.
  // "_jct": junction geometry on every device (there is no choice without it); results made
  // before, whose junctions took BSIM4's fixed default, carried no such tag.
  std::string tag() const;
  // "combined models, layout stress (sa/sb/sd)" for headers and reports.
  std::string describe() const;
  // The options that choose these devices: "" for the default, else " --models binned --no-stress".
  std::string flags() const;
};

struct CellLibrary {
  std::string name;          // "hd", "hdll"
  std::string cellPrefix;    // "sky130_fd_sc_hd__"
  std::string libertyDir;    // shipped Liberty files (reference only)
  std::string libertySuffix; // ".lib" or ".lib.gz"
  std::string netlistPath;   // the kit's CDL (hd's SPICE netlist has no sa/sb/sd)
  std::string lefPath;
  std::string verilogPath;
  std::string magDir;        // hd layouts (Magic)
  std::string gdsPath;       // the library's GDS (the layout geometry of sa/sb/sd)
  // The kit's device choice, copied here so that a netlist read through the library alone
  // is read as the run simulates it.
  Devices devices;

  std::string fullCellName(const std::string& shortName) const;
  std::vector<std::string> shippedLibertyFiles() const;   // sorted
  // The shipped Liberty of a corner (tt_025C_1v80), whether or not it exists.
  std::string shippedLibertyPath(const std::string& corner) const;
};

struct Kit {
  std::string name;          // "sky130A"
  std::string pdkRoot;
  Devices devices;
  std::string modelLib;      // libs.tech/{combined|ngspice}/sky130.lib.spice, as devices.models
  std::string spinit;        // its spinit
  std::string magicrc;
  std::vector<CellLibrary> libraries;

  const CellLibrary& library(const std::string& name) const;
};

// Reads $PDK_ROOT; errors name the kit and what to set.
Kit openKit(const std::string& kitName = "sky130A", const Devices& devices = {});
// "hd,hdll" -> libraries, each checked to exist in the kit.
std::vector<const CellLibrary*> selectLibraries(const Kit& kit, const std::string& list);

} // namespace obleff
