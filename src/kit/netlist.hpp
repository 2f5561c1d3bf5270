// Transistor netlists of the kit (hd SPICE, hdll CDL) as one model, and the ngspice
// subcircuit written from it. Device w/l are in microns: sky130.lib.spice sets scale=1u.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace obleff {

enum class PinDirection { Input, Output, Inout, Supply, Ground, Unknown };

struct Transistor {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string model;   // full ngspice name: sky130_fd_pr__nfet_01v8
  double w = 0, l = 0; // microns
  double m = 1;        // multiplier
  // Junction geometry from a layout extraction (um^2, um); 0 = not given (plain netlists).
  double ad = 0, as = 0, pd = 0, ps = 0;
  bool isPfet() const;
};

// A parasitic capacitor from a layout extraction (Magic's ext2spice), farads.
struct Capacitor {
  std::string name, a, b;
  double farads = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> pins;                     // order of the .subckt line
  std::map<std::string, PinDirection> pinInfo;       // from CDL *.PININFO, if present
  std::vector<Transistor> transistors;
  std::vector<Capacitor> capacitors;                 // extracted netlists only
  std::string sourcePath;
  int sourceLine = 0;
};

struct CellNetlist {
  std::string path;
  std::map<std::string, Subckt> subckts;
  const Subckt& cell(const std::string& fullName) const;  // error naming the file if absent
  bool has(const std::string& fullName) const { return subckts.count(fullName) > 0; }
};

// Reads hd SPICE (X devices, sky130_fd_pr__ names, "650000u" widths) or CDL
// (M devices, short names, microns, CDL-only parameters dropped).
CellNetlist readCellNetlist(const std::string& path);
CellNetlist parseCellNetlist(const std::string& text, const std::string& pathForMessages);

// The ngspice subcircuit text: every device an X instance of the sky130_fd_pr model,
// with its junction geometry and the parasitic capacitors where the netlist has them.
std::string toNgspiceSubckt(const Subckt& s);

// The supply and ground pins of a sky130 cell (VPWR VGND VPB VNB), else Unknown.
PinDirection powerPinKind(const std::string& pin);

} // namespace obleff
