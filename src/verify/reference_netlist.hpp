// The check's own reading of a cell: its transistors straight from the kit's CDL, and the
// ngspice subcircuit written from them, by code that shares nothing with what char
// simulates (kit/netlist, kit/twins). Layer 2 times its reference runs on this netlist, so a
// fault in char's netlist (a length, a device's stress parameters) shows as a difference.
#pragma once
#include <string>
#include <vector>

namespace obleff {

struct CellLibrary;

// Which cell the reference reads, and how the run's devices were chosen.
struct ReferenceCell {
  std::string cdlPath;    // the kit's CDL of the cell's library (CellLibrary::netlistPath)
  std::string cellName;   // full name: sky130_fd_sc_hd__inv_1
  bool stress = true;     // Devices::stress: false drops every sa/sb/sd, as the run's devices do
};

// The cell of `lib` by its full name, with the library's device choice.
ReferenceCell referenceCellOf(const CellLibrary& lib, const std::string& cellName);

// One transistor as the reference simulates it. Lengths in microns (the kit's models set
// scale=1u), areas in um^2; sa/sb/sd 0 where not written.
struct ReferenceDevice {
  std::string name;                        // the instance name written (X + the CDL's name)
  std::string drain, gate, source, bulk;
  std::string model;                       // sky130_fd_pr__nfet_01v8
  double w = 0, l = 0, m = 1;
  double ad = 0, as = 0, pd = 0, ps = 0;
  double sa = 0, sb = 0, sd = 0;
};

struct ReferenceCircuit {
  std::string name;
  std::vector<std::string> pins;           // the order of the CDL's .SUBCKT line
  std::vector<ReferenceDevice> devices;
  std::string cdlPath;
  int line = 0;                            // of the .SUBCKT line
};

// Reads the cell from its CDL: `.SUBCKT name pins`, `+` continuation lines, `M` devices
// (drain gate source bulk model, then w= l= m= mult= sa= sb= sd= ad= as= pd= ps=; the CDL's
// own topography= area= perim= are not device parameters), `.ENDS`. Every device takes the
// kit's schematic junctions unless the CDL gives some; stress is kept or dropped as
// `cell.stress` says. Errors: 470 the CDL cannot be read, 471 no such cell, 472 a device line
// that does not parse, 473 a .SUBCKT without its .ENDS, 474 an element that is not a MOSFET,
// 475 a cell without devices, 476 a junction without area or perimeter.
ReferenceCircuit readReferenceCircuit(const ReferenceCell& cell);

// The ngspice `.subckt` text of the circuit: each device an X instance of the kit's model.
std::string referenceSubckt(const ReferenceCircuit& c);

} // namespace obleff
