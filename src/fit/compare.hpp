// hd or hdll: two twins' FO4 points reduced to energy per operation, energy-delay
// product and a verdict. Pure: points in, ratios and verdicts out.
#pragma once
#include "char/fo4_point.hpp"
#include <optional>
#include <string>
#include <vector>

namespace obleff {

// An operation: one low-high-low output cycle at `activity`, and the leakage of every
// static state held over a cycle of `depth` such stages (as `obleff mep` defines Estat).
struct OperationModel {
  double activity = 1.0;
  int depth = 20;
};
double energyPerOperation(const Fo4Point& p, const OperationModel& m);
double energyDelayProduct(const Fo4Point& p, const OperationModel& m);

// Ratios of the second library's twin to the first's (hdll / hd).
struct TwinRatios {
  double area = 0, cin = 0, delay = 0, energy = 0, leakage = 0, edp = 0;
};
TwinRatios twinRatios(const Fo4Point& first, const Fo4Point& second, const OperationModel& m);

// Within +-band of 1 the twins tie ("either"); else the lower energy-delay product wins. The
// band is the verdict_band of src/verify/bounds.cpp.
std::string verdictOf(double edpRatio, const std::string& first, const std::string& second, double band);

// The geometric mean of the pairs' EDP ratios: the overall verdict's number.
double geometricMean(const std::vector<double>& ratios);

// Where log(ratio) changes sign between two neighbouring temperatures (ascending), the
// crossing by linear interpolation in temperature; nullopt if it keeps its sign.
std::optional<double> flipTemperature(const std::vector<double>& temperatures, const std::vector<double>& ratios);

} // namespace obleff
