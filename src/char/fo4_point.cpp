#include "char/fo4_point.hpp"
#include "char/effort_runs.hpp"
#include "char/energy.hpp"
#include "kit/function.hpp"
#include "kit/lef.hpp"
#include "kit/twins.hpp"
#include "util/error.hpp"

namespace obleff {

ArcSimSetup inverterArc(const Subckt& inv, const Corner& corner) {
  ArcSimSetup setup;
  setup.cell = &inv;
  setup.arc = enumerateArcs(recogniseFunction(*setup.cell)).front();
  setup.corner = corner;
  return setup;
}

InverterFo4 measureInverterFo4(const Subckt& inv, const Corner& corner, SimContext& ctx) {
  ArcSimSetup setup = inverterArc(inv, corner);
  // A first run gives inv_1's Cin and a start slew near the fixed point.
  double guess = delayEstimate(corner.vdd);
  auto first = simulateArc(setup, {{guess, 4 * 1.5e-15}}, ctx).front();
  InverterFo4 r;
  r.cin = 0.5 * (first.riseCapacitance + first.fallCapacitance);
  first = simulateArc(setup, {{guess, 4 * r.cin}}, ctx).front();
  EffortCurve curve;
  auto slews = chainSlewsFrom(inv, r.cin, {0.5 * (first.riseTransition + first.fallTransition)}, corner, {4}, ctx,
                              &curve);
  r.slew = slews.front().slew;
  r.delay = 0.5 * (curve.delayRise.front() + curve.delayFall.front());
  return r;
}

Fo4Point measureFo4Point(const CellLibrary& lib, const Subckt& cell, const Corner& corner, const InverterFo4& fo4,
                         SimContext& ctx) {
  CellFunction fn = recogniseFunction(cell);
  std::vector<TimingArc> arcs;
  for (const auto& a : enumerateArcs(fn))
    if (!a.isThreeState()) arcs.push_back(a);
  if (arcs.empty()) fail(290, "{}: no combinational arc to time at FO4", cell.name);
  auto runAll = [&](double load) {
    std::vector<ArcValues> v;
    for (const auto& a : arcs) {
      ArcSimSetup setup;
      setup.cell = &cell;
      setup.arc = a;
      setup.corner = corner;
      v.push_back(simulateArc(setup, {{fo4.slew, load}}, ctx).front());
    }
    return v;
  };
  // Cin per input pin (mean over the pin's arcs), then the cell's mean over its pins.
  auto cinOf = [&](const std::vector<ArcValues>& v) {
    std::map<std::string, std::pair<double, int>> byPin;
    for (size_t k = 0; k < arcs.size(); ++k) {
      auto& [sum, n] = byPin[arcs[k].relatedPin];
      sum += 0.5 * (v[k].riseCapacitance + v[k].fallCapacitance);
      ++n;
    }
    double c = 0;
    for (const auto& [pin, sn] : byPin) c += sn.first / sn.second / byPin.size();
    return c;
  };
  Fo4Point p;
  p.cell = cell.name;
  p.area = readLefSize(lib.lefPath, cell.name).area();
  p.cin = cinOf(runAll(4 * fo4.cin));
  p.load = 4 * p.cin;
  auto v = runAll(p.load);
  for (const auto& x : v) {
    p.delay += 0.5 * (x.cellRise + x.cellFall) / v.size();
    p.energyPerCycle += (x.risePower + x.fallPower + p.load * corner.vdd * corner.vdd) / v.size();
  }
  auto states = simulateLeakage(cell, corner.process, corner.temperature, corner.shunts, {corner.vdd}, ctx).front();
  for (const auto& s : states) p.leakage += s.current * corner.vdd / states.size();
  return p;
}

} // namespace obleff
