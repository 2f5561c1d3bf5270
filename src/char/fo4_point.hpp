// One cell at its fan-out-of-4 operating point, from direct runs: what a designer
// weighs when choosing between twins (delay, energy per output cycle, leakage, Cin, area).
#pragma once
#include "char/arc_sim.hpp"
#include "kit/kit.hpp"
#include <string>
#include <vector>

namespace obleff {

// The library's inv_1 and its A->Y arc at a corner (the reference of axes, FO4 and effort).
ArcSimSetup inverterArc(const Subckt& inv, const Corner& corner);

// The library's FO4 reference: inv_1 driving four copies of itself, driven by the slew
// it produces there itself (the effort chain's fixed point at h = 4).
struct InverterFo4 {
  double cin = 0;      // F, inv_1's input capacitance (charge over its edges)
  double slew = 0;     // library slew (s): the input slew of every cell measured at FO4
  double delay = 0;    // s, mean of cell_rise and cell_fall at h = 4
};
InverterFo4 measureInverterFo4(const Subckt& inv, const Corner& corner, SimContext& ctx);

struct Fo4Point {
  std::string cell;
  double area = 0;           // um^2, LEF SIZE
  double cin = 0;            // F, mean over the input pins (charge over the edges)
  double load = 0;           // F, 4 x cin: four copies of the cell
  double delay = 0;          // s, mean over the combinational arcs of cell_rise and cell_fall
  double energyPerCycle = 0; // J, the supply's energy over one low-high-low output cycle
                             // (rise_power + fall_power + load C.VDD^2), mean over the arcs
  double leakage = 0;        // W, mean over every static input state (DC points)
};

// Every combinational arc at (fo4.slew, 4 x the cell's own mean Cin): a first run at 4 x
// inv_1's Cin measures the cell's Cin, a second at four copies of itself. A cell with no
// combinational arc (a tie cell) is an error naming it.
Fo4Point measureFo4Point(const CellLibrary& lib, const Subckt& cell, const Corner& corner, const InverterFo4& fo4,
                         SimContext& ctx);

} // namespace obleff
