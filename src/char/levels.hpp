// One logic-level criterion, shared by `mep`'s floor (DC points of every static state) and
// char's resting-level check (the DC point each arc transient starts from), so that a supply
// at or above mep's floor never stops char for a level. Both read a settled DC level: at
// 0.21-0.233 V hdll nor2_1's high output agrees to 6 digits between the leakage deck's options
// and the arc deck's (0.220383 V at 0.232 V, 0.203081 V at 0.22 V).
#pragma once
#include "util/error.hpp"
#include <cmath>
#include <string>

namespace obleff {

// A logic level: within this fraction of VDD of its rail. Below threshold, leakage through
// the off stack keeps a resting output a little off its rail.
constexpr double kLogicLevelFraction = 0.10;

inline double offRail(double level, double rail, double vdd) { return std::abs(level - rail) / vdd; }
inline bool holdsLogicLevel(double level, double rail, double vdd) {
  return offRail(level, rail, vdd) <= kLogicLevelFraction;
}

// Thrown when a cell's output rests outside its logic level at the supply simulated (error
// 274): the value travels with it, so a planted fault that destroys a level is caught by it.
class LogicLevelLost : public Error {
public:
  LogicLevelLost(const std::string& msg, double level, double rail, double vdd)
      : Error(274, msg), level(level), rail(rail), vdd(vdd) {}
  double level, rail, vdd;
  double offRailFraction() const { return offRail(level, rail, vdd); }
};

} // namespace obleff
