// Minimum-energy point: a coarse grid over the supply range, then rounds of finer
// grids around the least Etot until the bracket is at most the resolution wide.
// Pure with respect to simulation: the caller passes how to evaluate a batch of VDDs.
#pragma once
#include "char/energy.hpp"
#include <functional>
#include <optional>
#include <vector>

namespace obleff {

struct MepSearch {
  double vddLow = 0.15, vddHigh = 1.8;
  double coarseStep = 0.05;      // V
  double resolution = 0.005;     // V: stop when the bracket around the minimum is this narrow
  int pointsPerRound = 8;        // VDDs a refinement round adds: a count, never the cores (results
                                 // must not depend on the machine)
};

struct MepResult {
  std::vector<EnergyPoint> points;     // every evaluated VDD, sorted, switching or not
  size_t minimum = 0;                  // index into points
  double bracketLow = 0, bracketHigh = 0;
  bool interior = false;               // switching points on both sides with higher Etot
  double riseBelow = 0, riseAbove = 0; // Etot(neighbour)/Etot(min) - 1 on each side, at one coarse step
};

using EnergyEvaluator = std::function<std::vector<EnergyPoint>(const std::vector<double>&)>;

MepResult findMinimumEnergy(const MepSearch& search, const EnergyEvaluator& evaluate);

// The index of the least Etot among switching points; nullopt if none switches.
std::optional<size_t> leastEnergy(const std::vector<EnergyPoint>& sortedPoints);

} // namespace obleff

namespace obleff {

// The stored result that `char --vdd mep` reads:
// <out>/mep/<lib>[_extracted]<devices tag>__<cell>__<process>_<temp>C.json
std::string mepResultPath(const std::string& outDir, const CellLibrary& lib, const std::string& cell,
                          const std::string& process, double temperature, const std::string& netlist = "plain");
struct StoredMep {
  double vdd = 0, etot = 0, edyn = 0, estat = 0, delay = 0;
  struct Point {
    double vdd = 0, edyn = 0, switchedCapacitance = 0;
    double chargeRatio() const { return edyn / (switchedCapacitance * vdd * vdd); }
  };
  std::vector<Point> points;   // every switching supply of the sweep
  std::string path;
};
// The points of least and of greatest Edyn / (C VDD^2) (the first of equal ones); error 306 on
// no point.
std::pair<const StoredMep::Point*, const StoredMep::Point*> chargeRatioExtremes(const std::vector<StoredMep::Point>& p);
// Error naming the `obleff mep` command to run when there is none.
StoredMep readStoredMep(const std::string& outDir, const CellLibrary& lib, const std::string& cell,
                        const std::string& process, double temperature, const std::string& netlist = "plain");

} // namespace obleff
