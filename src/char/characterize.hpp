// One cell at one corner: function, arcs, adaptive tables, pin capacitances, area,
// into a Liberty cell. Arcs run side by side over the job pool.
#pragma once
#include "char/arc_sim.hpp"
#include "char/grid.hpp"
#include "kit/kit.hpp"
#include "liberty/model.hpp"
#include <string>
#include <vector>

namespace obleff {

struct CharOptions {
  GridSpec grid;                       // loadMax is per cell: scaled by drive (see cellGrid)
  double convergenceTolerance = 0.005; // tight rerun must agree within 0.5 %
};

struct ArcReport {
  std::string arc;
  size_t slews = 0, loads = 0;
  long simulated = 0;
  double worstCheckedMiss = 0;
  bool capped = false;
  double convergenceError = 0;         // worst of the tight rerun against the table point
};

struct CellReport {
  std::string cell;
  std::string function, threeState;
  std::vector<ArcReport> arcs;
  std::vector<ArcReport> inputPower;   // one per input toggle that leaves the output put (loads = 0)
  long simulated = 0;
};

// The grid of one cell: slews over the library-wide axis, loads up to
// loadPerDrive x the drive strength in the cell's name (_8 -> 8).
GridSpec cellGrid(const GridSpec& library, const std::string& cellName, double loadPerDrive);
int driveStrength(const std::string& cellName);

// The cell's leakage_power groups (one per static input state, its `when`) and its
// cell_leakage_power (their mean), as char writes them: VDD x the supply current of each DC state.
void characterizeLeakage(const Subckt& cell, const Corner& corner, SimContext& ctx, LibertyCell& lc);
LibertyCell characterizeCell(const CellLibrary& lib, const Subckt& cell, const Corner& corner,
                             const CharOptions& opt, double loadPerDrive, SimContext& ctx, CellReport* report);

// "A0&!A1" -> "A0 == 1'b1 && A1 == 1'b0" (SDF condition of a `when`).
std::string sdfCondition(const std::map<std::string, int>& side);

} // namespace obleff

namespace obleff {

// The library-wide upper ends at a corner, from the library's own inv_1: the load per
// unit of drive is 64 x its input capacitance; the slew axis ends at the output
// transition inv_1 produces into that load when driven by such a slew itself.
struct LibraryAxes {
  double inverterCapacitance = 0;  // F
  double loadPerDrive = 0;         // F
  double slewMax = 0;              // s (library slew)
};
LibraryAxes probeLibraryAxes(const CellLibrary& lib, const Corner& corner, SimContext& ctx);

} // namespace obleff
