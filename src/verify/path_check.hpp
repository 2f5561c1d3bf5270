// Layer 2 over whole paths: a chain of characterised cells, with realistic fan-out and
// the wires of its SPEF, timed by OpenSTA from the written Liberty (and again after writing
// and reading back an SDF) against one ngspice run of the same chain of transistor
// netlists with the same R and C.
#pragma once
#include "char/arcs.hpp"
#include "kit/kit.hpp"
#include "liberty/model.hpp"
#include "sim/ngspice.hpp"
#include <set>
#include <string>
#include <vector>

namespace obleff {

struct PathStage {
  std::string cell;      // full name
  int fanout = 1;        // the next stage plus fanout-1 inv_1 loads
  // The arc the chain goes through: "" the first arc of the cell's first input; else the
  // combinational arc with this `when` (its input and its side inputs tied to that state).
  std::string when;
};

// The chain's constraints, in one place for check and its test (docs/check.md, "2 path").
struct PathSpec {
  // Each stage's output net drives the next stage plus fanout-1 inv_1 loads, as nets of a
  // placed netlist do; one stage per entry.
  std::vector<int> fanouts = {3, 1, 2, 1, 2, 1};
  // Local wires of a placed chain (~5 um of met1): ohm on each branch of a net's star (the
  // driver's and one per load), F at its centre node, one per net.
  double wireRes = 50;
  double wireCap = 0.5e-15;
};

// The landing check's second chain (issue 45): twelve inv_1, each at fan-out 4 but the last, the
// same wires. An error of the tables' input edge adds up stage by stage there (with linear-ramp
// tables, 11.2 % at hdll's minimum-energy supply), where the mixed six-stage chain saw 2-6 %.
PathSpec fo4InverterChain();

// One stage per fan-out, cycling through the cells (full names; empty cells, no stages).
std::vector<PathStage> pathStages(const std::vector<std::string>& combinationalCells, const PathSpec& spec);

// Issue 49: a chain through one sensitising state of an input that has several (one timing group
// per state, each with its `when`), the state's side inputs tied to constants in the netlist:
// inv_1 (fo2) -> the cell in that state (fo2) -> inv_1 (fo2) -> the cell in that state -> inv_1,
// the same wires as PathSpec's. OpenSTA times the cell by its state's delay but, left to itself,
// hands on the slowest state's slew (tcl/sta_when_constants.tcl).
struct StateChain {
  std::string cell, arc;                  // full cell name; the arc: "B1 when A1&A2"
  int otherStates = 0;                    // the input's other sensitising states
  PathSpec spec;
  std::vector<PathStage> stages;
};

// One chain per state of every input with several, over the given cells (full names), in the
// cells' order and each cell's arc order; none for a cell whose inputs have one state each.
std::vector<StateChain> stateChains(const CellLibrary& lib, const std::vector<std::string>& combinationalCells);

// The chain as OpenSTA and ngspice read it, built before either runs. Drive and load come from
// inv_1's own Liberty: the input transition is the geometric middle of its cell_rise index_1,
// the output load 2x its input pin capacitance.
struct PathNetwork {
  std::string description;                         // "inv_1 (fo3) -> nand2_1 -> ..."
  double inputSlew = 0, outputLoad = 0;            // library slew (s), F
  std::string verilog, spef;                       // chain.v, chain.spef (C in fF, R in ohm)
  std::string instances, wires;                    // SPICE instance lines; the SPEF's R and C as elements
  std::set<std::string> subckts;                   // full names of the cells the deck needs
  std::string tiedLow, tiedHigh;                   // side-input pins tied to constants, "u2/B ..."
  bool outInverts = false;                         // an odd number of negative_unate stages
};

// Wires: each net is a star from the driver through a node carrying wireCap to every load,
// wireRes on each branch; the last net is the port z, loaded by outputLoad.
PathNetwork buildPathNetwork(const CellLibrary& lib, const std::string& libertyPath, const LibertyLibrary& model,
                             const std::vector<PathStage>& stages, const PathSpec& spec);

struct TimedPath {
  std::string description;
  double inputSlew = 0, outputLoad = 0;            // library slew (s), F
  double staRise = 0, staFall = 0;                 // s, for the input's rising / falling edge
  // OpenSTA before tcl/sta_when_constants.tcl disabled the groups whose `when` is false under the
  // netlist's constants (issue 49), and how many timing edges it disabled: what OpenSTA gives a
  // user who does not source it. Equal to staRise / staFall on a chain without such groups.
  double plainRise = 0, plainFall = 0;             // s
  int whenDisabled = 0;
  double sdfRise = 0, sdfFall = 0;                 // s, after write_sdf / read_sdf
  double spiceRise = 0, spiceFall = 0;             // s
  std::vector<std::string> staComplaints;          // OpenSTA lines starting with Warning or Error
  std::string staLog;
  // Power of the chain over one input cycle (a rise and a fall, period 2 x halfCycle): OpenSTA
  // from the Liberty's internal_power and leakage_power at activity 1 per half cycle, against
  // the supply energy of the same ngspice runs.
  double halfCycle = 0;                            // s
  double staInternal = 0, staSwitching = 0, staLeakage = 0, staPower = 0;   // W
  double spiceEnergy = 0;                          // J per input cycle
  double staEnergy() const { return staPower * 2 * halfCycle; }
};

// The network of buildPathNetwork timed by OpenSTA and ngspice (chain.v, chain.spef under
// dir). Also the chain's power, OpenSTA against ngspice.
TimedPath timePath(const CellLibrary& lib, const std::string& libertyPath, const LibertyLibrary& model,
                   const Corner& corner, const std::vector<PathStage>& stages, const PathSpec& spec,
                   const std::string& dir, SimContext& ctx);

} // namespace obleff
