#include "liberty/model.hpp"
#include "util/error.hpp"

#include <algorithm>

namespace obleff {

namespace {
// The interval [i, i+1] that holds x, or the end interval when x lies outside.
size_t bracket(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) return 0;
  auto it = std::upper_bound(axis.begin(), axis.end(), x);
  size_t i = it == axis.begin() ? 0 : static_cast<size_t>(it - axis.begin()) - 1;
  return std::min(i, axis.size() - 2);
}
} // namespace

double TableModel::lookup(double x1, double x2) const {
  if (index2.empty()) {   // one axis (input pins' internal_power): values[i][0]
    if (index1.empty() || values.size() != index1.size()) fail(400, "table lookup on an empty or malformed table");
    if (index1.size() == 1) return values[0][0];
    size_t i = bracket(index1, x1);
    double t = (x1 - index1[i]) / (index1[i + 1] - index1[i]);
    return values[i][0] + t * (values[i + 1][0] - values[i][0]);
  }
  if (index1.empty() || values.size() != index1.size())
    fail(400, "table lookup on an empty or malformed table");
  if (index1.size() == 1 && index2.size() == 1) return values[0][0];
  size_t i = bracket(index1, x1), j = bracket(index2, x2);
  auto at = [&](size_t a, size_t b) { return values[a][b]; };
  if (index1.size() == 1) {
    double t = (x2 - index2[j]) / (index2[j + 1] - index2[j]);
    return at(0, j) + t * (at(0, j + 1) - at(0, j));
  }
  if (index2.size() == 1) {
    double t = (x1 - index1[i]) / (index1[i + 1] - index1[i]);
    return at(i, 0) + t * (at(i + 1, 0) - at(i, 0));
  }
  double t = (x1 - index1[i]) / (index1[i + 1] - index1[i]);
  double u = (x2 - index2[j]) / (index2[j + 1] - index2[j]);
  return (1 - t) * (1 - u) * at(i, j) + t * (1 - u) * at(i + 1, j) + (1 - t) * u * at(i, j + 1) +
         t * u * at(i + 1, j + 1);
}

void setDesignLimits(LibertyPin& output) {
  std::optional<double> lastSlew, lastLoad;
  for (const auto& t : output.timing)
    for (const auto* table : {&t.cellRise, &t.cellFall, &t.riseTransition, &t.fallTransition}) {
      if (!*table) continue;
      for (double s : (*table)->index1) lastSlew = std::max(lastSlew.value_or(s), s);
      for (double l : (*table)->index2) lastLoad = std::max(lastLoad.value_or(l), l);
    }
  if (lastSlew) output.maxTransition = lastSlew;
  if (lastLoad) output.maxCapacitance = lastLoad;
}

} // namespace obleff
