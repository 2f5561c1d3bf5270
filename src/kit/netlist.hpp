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
  // Length of diffusion (BSIM4 LOD stress): gate edge to diffusion edge on each side and the
  // finger spacing (um); 0 = not given. The kit's CDLs carry sa=sb=0.265 sd=0.28 on every
  // device; an extraction gives each device its own from the layout (kit/layout_stress).
  double sa = 0, sb = 0, sd = 0;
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
// (M devices, short names, microns; sa/sb/sd kept, CDL-only parameters such as
// topography, area and perim dropped).
CellNetlist readCellNetlist(const std::string& path);
CellNetlist parseCellNetlist(const std::string& text, const std::string& pathForMessages);

// The ngspice subcircuit text: every device an X instance of the sky130_fd_pr model,
// with its junction geometry, its stress parameters and the parasitic capacitors where the
// netlist has them.
std::string toNgspiceSubckt(const Subckt& s);

// The same cell with sa/sb/sd dropped (`--no-stress`: the devices as obleff <= 0.7 ran them).
Subckt withoutStress(Subckt s);
CellNetlist withoutStress(CellNetlist nl);

// The supply and ground pins of a sky130 cell (VPWR VGND VPB VNB), else Unknown.
PinDirection powerPinKind(const std::string& pin);

} // namespace obleff
