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
  // Junction geometry (um^2, um; perimeters include the gate edge, BSIM4's permod=1): from the
  // layout extraction, or the kit's schematic convention on plain netlists (withSchematicJunctions).
  // A junction with neither area nor perimeter takes BSIM4's fixed 1e-14 A saturation current
  // whatever its size and temperature: toNgspiceSubckt refuses one.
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
// netlist has them. A device whose source or drain has neither area nor perimeter is an error
// (158): BSIM4 would give that junction a fixed 1e-14 A.
std::string toNgspiceSubckt(const Subckt& s);

// The kit's schematic convention for junctions (its xschem device symbols, libs.tech/xschem):
// each finger's diffusion reaches 0.29 um beyond the gate on each side; for one finger
// ad = as = 0.29 w, pd = ps = 2 (w + 0.29). Plain netlists (the kit's CDLs) carry no junction
// geometry, so every plain device takes this (libraryNetlist); a device that has some keeps it.
inline constexpr double kSchematicDiffusionExtension = 0.29;   // um
Subckt withSchematicJunctions(Subckt s);
CellNetlist withSchematicJunctions(CellNetlist nl);

// An extraction's junctions with none left at zero area and perimeter: where Magic gave a
// shared diffusion wholly to some of the devices on a node (of one polarity and bulk), the
// node's total area and perimeter are split over all of its junctions in proportion to their
// widths (w x m), the node's totals unchanged. A node with no area nor perimeter at all is an
// error naming the cell and the node.
Subckt withSharedJunctionsSplit(Subckt s);

// The same cell with sa/sb/sd dropped (`--no-stress`: the devices as obleff <= 0.7 ran them).
Subckt withoutStress(Subckt s);
CellNetlist withoutStress(CellNetlist nl);

// The supply and ground pins of a sky130 cell (VPWR VGND VPB VNB), else Unknown.
PinDirection powerPinKind(const std::string& pin);

} // namespace obleff
