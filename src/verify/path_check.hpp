// Layer 2 over whole paths: a chain of characterised cells, with realistic fan-out and
// the wires of its SPEF, timed by OpenSTA from the written Liberty (and again after writing
// and reading back an SDF) against one ngspice run of the same chain of transistor
// netlists with the same R and C.
#pragma once
#include "char/arcs.hpp"
#include "kit/kit.hpp"
#include "liberty/model.hpp"
#include "sim/ngspice.hpp"
#include <string>
#include <vector>

namespace obleff {

struct PathStage {
  std::string cell;      // full name
  int fanout = 1;        // the next stage plus fanout-1 inv_1 loads
};

struct TimedPath {
  std::string description;
  double inputSlew = 0, outputLoad = 0;            // library slew (s), F
  double staRise = 0, staFall = 0;                 // s, for the input's rising / falling edge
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

// Wires: each net is a star from the driver through a node carrying wireCap to every load,
// wireRes on each branch. Also the chain's power, OpenSTA against ngspice.
TimedPath timePath(const CellLibrary& lib, const std::string& libertyPath, const LibertyLibrary& model,
                   const Corner& corner, const std::vector<PathStage>& stages, double wireRes, double wireCap,
                   const std::string& dir, SimContext& ctx);

} // namespace obleff
