#include "fit/compare.hpp"
#include "util/error.hpp"

#include <cmath>

namespace obleff {

double energyPerOperation(const Fo4Point& p, const OperationModel& m) {
  return m.activity * p.energyPerCycle + p.leakage * m.depth * p.delay;
}

double energyDelayProduct(const Fo4Point& p, const OperationModel& m) { return energyPerOperation(p, m) * p.delay; }

TwinRatios twinRatios(const Fo4Point& a, const Fo4Point& b, const OperationModel& m) {
  TwinRatios r;
  r.area = b.area / a.area;
  r.cin = b.cin / a.cin;
  r.delay = b.delay / a.delay;
  r.energy = energyPerOperation(b, m) / energyPerOperation(a, m);
  r.leakage = b.leakage / a.leakage;
  r.edp = energyDelayProduct(b, m) / energyDelayProduct(a, m);
  return r;
}

std::string verdictOf(double edpRatio, const std::string& first, const std::string& second, double band) {
  if (!(edpRatio > 0)) fail(810, "an energy-delay ratio of {} is not a comparison", edpRatio);
  if (std::abs(edpRatio - 1) <= band) return "either";
  return edpRatio < 1 ? second : first;
}

double geometricMean(const std::vector<double>& ratios) {
  if (ratios.empty()) fail(811, "no pair to average");
  double s = 0;
  for (double r : ratios) s += std::log(r);
  return std::exp(s / ratios.size());
}

std::optional<double> flipTemperature(const std::vector<double>& t, const std::vector<double>& r) {
  for (size_t i = 0; i + 1 < t.size() && i + 1 < r.size(); ++i) {
    double a = std::log(r[i]), b = std::log(r[i + 1]);
    if ((a < 0) != (b < 0)) return t[i] + (t[i + 1] - t[i]) * a / (a - b);
  }
  return std::nullopt;
}

} // namespace obleff
