#include "char/input_power.hpp"
#include "char/waveform.hpp"
#include "char/levels.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>

namespace obleff {

std::string InputToggle::name() const {
  std::string n = pin + "__when";
  for (const auto& [p, v] : sideInputs) n += "_" + std::string(v ? "" : "n") + p;
  return n;
}

std::vector<InputToggle> enumerateInputToggles(const CellFunction& f) {
  std::vector<InputToggle> out;
  const size_t n = f.inputs.size();
  for (size_t i = 0; i < n; ++i)
    for (unsigned v = 0; v < (1u << n); ++v) {
      if (v >> i & 1) continue;
      Logic lo = f.eval(v), hi = f.eval(v | (1u << i));
      if (lo != hi || lo == Logic::X) continue;
      InputToggle t;
      t.pin = f.inputs[i];
      for (size_t j = 0; j < n; ++j) {
        if (j == i) continue;
        int bit = static_cast<int>(v >> j & 1);
        t.sideInputs[f.inputs[j]] = bit;
        t.when += (t.when.empty() ? "" : "&") + std::string(bit ? "" : "!") + f.inputs[j];
      }
      t.outputFloating = lo == Logic::Z;
      t.outputLevel = lo == Logic::One ? 1 : 0;
      out.push_back(t);
    }
  return out;
}

std::vector<InputEnergy> simulateInputEnergy(const Subckt& cell, const InputToggle& toggle, const Corner& corner,
                                             const std::vector<double>& slews, SimContext& ctx) {
  const Thresholds& th = corner.thresholds;
  const double vdd = corner.vdd;
  CellFunction fn = recogniseFunction(cell);
  ArcSimSetup setup;
  setup.cell = &cell;
  setup.corner = corner;
  setup.arc.relatedPin = toggle.pin;
  setup.arc.pin = fn.output;
  const std::string what = cell.name + " input " + toggle.name();
  Params common = dutParams(setup, toggle.sideInputs, what + " " + corner.name());
  common["in_shape1"] = inputShapeFor(corner, true);    // the first transient's input rises
  common["in_shape2"] = inputShapeFor(corner, false);
  // A small load (the smallest index load): a floating output needs a node capacitance.
  common["cload"] = "1e-16";

  // D: how long after the ramp the supply's charge is taken (a window of D and one of 2D
  // must agree); it grows 8x a retry. Never the hold: its leakage would dwarf the energy.
  std::vector<double> window(slews.size(), 20 * delayEstimate(vdd));
  std::vector<InputEnergy> out(slews.size());
  std::vector<size_t> pending(slews.size());
  for (size_t i = 0; i < slews.size(); ++i) pending[i] = i;
  // Up to 8^8 x the first window (10 ms at 1.8 V): with junction geometry a floating internal node
  // settles by the devices' own leakage, slower than by BSIM4's fixed 1e-14 A junctions (hd nor2_1,
  // A while B=1, at tt 25 C 1.8 V: still 1.6 % short at 157 us, 8^6 x).
  const int maxRounds = 9;
  for (int round = 0; round < maxRounds && !pending.empty(); ++round) {
    Sweep sweep;
    sweep.templateName = "input_power";
    sweep.common = common;
    sweep.label = sanitizeName(cell.name + "__" + toggle.name() + "__" + corner.name());
    std::vector<std::array<double, 7>> timing;   // t1, tramp, t_w1, t_w2, t_w3, input rise and fall crossings per point
    for (size_t i : pending) {
      if (!(slews[i] > 0)) fail(280, "{}: slew {} must be positive", what, slews[i]);
      const InputEdge edge = inputEdgeOf(slews[i], corner);
      double tramp = edge.full, t1 = tramp, d = window[i];
      // t_w3: one more D, for the resting current after the edge (templates/input_power.sp).
      double tW1 = t1 + tramp + d, tW2 = t1 + tramp + 2 * d, tW3 = t1 + tramp + 3 * d, tstop = tW3 + 0.01 * d;
      SimPoint p;
      p.id = fmt::format("slew={:.4g} window={:.3g}", slews[i], d);
      p.params = {{"tramp", formatDouble(tramp, 10)}, {"t1", formatDouble(t1, 10)},
                  {"t_rest", formatDouble(t1 / 2, 10)},
                  {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tstop, 10)},
                  {"tmax", formatDouble(std::min(d / 50, 1e6 * tramp), 6)},
                  {"t_w1", formatDouble(tW1, 10)}, {"t_w2", formatDouble(tW2, 10)},
                  {"t_w3", formatDouble(tW3, 10)}};
      for (const char* m : {"vout_before", "vout_after", "qin", "qvdd_w1", "qvdd_w2", "ivdd_before", "qrest"})
        for (const char* e : {"1", "2"}) p.measures.push_back(std::string(m) + e);
      sweep.points.push_back(p);
      timing.push_back({t1, tramp, tW1, tW2, tW3, t1 + edge.crossing(true, th.inputRise),
                        t1 + edge.crossing(false, 1 - th.inputFall)});
    }
    auto results = runSweep(sweep, ctx);
    retryDcFailures(sweep, results, ctx);
    std::vector<size_t> again;
    for (size_t k = 0; k < pending.size(); ++k) {
      size_t i = pending[k];
      const PointResult& r = results[k];
      if (!r.ok)
        fail(281, "{} at {} (VDD={} V): {}; deck {}", what, sweep.points[k].id, vdd, r.problem, r.deck);
      if (r.dcFailed)
        fail(284, "{} at {} (VDD={} V): ngspice's DC operating point did not converge (Newton, gmin and source "
                  "stepping failed); deck {}", what, sweep.points[k].id, vdd, r.deck);
      const Measures& m = r.values;
      auto [t1, tramp, tW1, tW2, tW3, tInRise, tInFall] = timing[k];
      // Energy of edge e up to the end of window w: the start state's resting current
      // (read halfway through the input's first level) removed until the input's threshold,
      // the end state's after it: this transient's own charge from t_w2 to t_w3 over D (a
      // current read at one instant is known to abstol only, and D multiplies it). ngspice's
      // source current is negative while the supply delivers.
      double windowLeakage = 0;
      auto energy = [&](const std::string& e, double tInTh, const std::string& w, double tEnd) {
        double leak = 0;
        double energy = edgeSupplyEnergy(vdd, m.at("qvdd_" + w + e), m.at("ivdd_before" + e),
                                         m.at("qrest" + e) / (tW3 - tW2), t1, tInTh, tEnd, &leak);
        windowLeakage = std::max(windowLeakage, leak);
        return energy;
      };
      double rise = energy("1", tInRise, "w1", tW1), fall = energy("2", tInFall, "w1", tW1);
      double riseLong = energy("1", tInRise, "w2", tW2), fallLong = energy("2", tInFall, "w2", tW2);
      double pinCharge = 0.5 * (std::abs(m.at("qin1")) + std::abs(m.at("qin2")));
      double floor = energyErrorFloor(pinCharge / vdd, vdd);
      if (!toggle.outputFloating) {
        double level = toggle.outputLevel ? vdd : 0.0;
        // The logic-level criterion char's arcs and mep's floor share (char/levels.hpp), carrying
        // its value: a planted copy that loses its level here is caught by it (hdll nor2_1 with
        // MMN0 at l=0.3 at 0.16 V with junction geometry: Y rests at 0.0307 V, 19 % off its rail).
        for (const char* v : {"vout_before1", "vout_after1", "vout_before2", "vout_after2"})
          if (!holdsLogicLevel(m.at(v), level, vdd))
            throw LogicLevelLost(fmt::format("{} at VDD={} V: the output is at {:.4g} V ({}), not at its level {} V: "
                                             "the state moves the output or holds no logic level (point {}, deck {})",
                                             what, vdd, m.at(v), v, level, sweep.points[k].id, r.deck),
                                 m.at(v), level, vdd);
      }
      // Settled: the longer window adds less than 1 %, or less than the energy's own precision
      // (kEnergyPrecisionOfLeakage of the leakage removed over the longer window, as the checks
      // judge it). The resting current after the edge is this transient's own charge over D, so
      // no error of a current read at one instant grows with D ("Power in the Liberty", section
      // "internal_power (input pin ...)", has what the band of abstol over the window did before).
      double band = kEnergyPrecisionOfLeakage * windowLeakage;
      bool settled = std::abs(rise - riseLong) <= 0.01 * std::max(std::abs(riseLong), floor) + band &&
                     std::abs(fall - fallLong) <= 0.01 * std::max(std::abs(fallLong), floor) + band;
      if (!settled) {
        if (round + 1 == maxRounds)
          fail(283, "{} at VDD={} V: the supply energy has not settled {:.3g} s after the edge (rise {:.4g} J "
                    "there, {:.4g} J at twice that); point {}, deck {}", what, vdd, window[i], rise, riseLong,
               sweep.points[k].id, r.deck);
        window[i] *= 8;
        again.push_back(i);
        continue;
      }
      out[i] = {rise, fall, pinCharge, windowLeakage};
    }
    releaseDecks(results, ctx);
    pending = std::move(again);
  }
  return out;
}

InputPowerTable inputPowerTable(const Subckt& cell, const InputToggle& toggle, const Corner& corner,
                                const GridSpec& spec, SimContext& ctx) {
  InputPowerTable t;
  t.toggle = toggle;
  std::map<long long, InputEnergy> known;
  auto key = [](double s) { return std::llround(std::log(s) * 1e9); };
  auto simulate = [&](const std::vector<double>& slews) {
    std::vector<double> fresh;
    for (double s : slews)
      if (!known.count(key(s)) && std::find(fresh.begin(), fresh.end(), s) == fresh.end()) fresh.push_back(s);
    if (fresh.empty()) return;
    auto v = simulateInputEnergy(cell, toggle, corner, fresh, ctx);
    for (size_t i = 0; i < fresh.size(); ++i) known[key(fresh[i])] = v[i];
    t.simulated += static_cast<long>(fresh.size());
  };
  std::vector<double> axis = geometricAxis(spec.slewMin, spec.slewMax, spec.initialPoints);
  if (!spec.fixedSlews.empty()) {   // given index points: those, nothing more
    axis = spec.fixedSlews;
    simulate(axis);
  }
  for (int round = 0; round < 64 && spec.fixedSlews.empty(); ++round) {
    std::vector<double> batch = axis;
    for (size_t i = 0; i + 1 < axis.size(); ++i)
      for (double c : intervalCheckPoints(axis[i], axis[i + 1])) batch.push_back(c);
    simulate(batch);
    std::vector<std::pair<double, double>> add;   // (miss, slew): each interval's worst check point
    t.worstCheckedMiss = 0;
    for (size_t i = 0; i + 1 < axis.size(); ++i) {
      const InputEnergy &a = known.at(key(axis[i])), &b = known.at(key(axis[i + 1]));
      double worst = 0, where = 0;
      for (double c : intervalCheckPoints(axis[i], axis[i + 1])) {
        double u = (c - axis[i]) / (axis[i + 1] - axis[i]);
        const InputEnergy& m = known.at(key(c));
        double floor = energyErrorFloor(m.pinCharge / corner.vdd, corner.vdd), w = 0;
        // Beyond the point's own precision, as the check judges it (energyError).
        for (auto [x, y, z] : {std::make_tuple(a.rise, b.rise, m.rise), std::make_tuple(a.fall, b.fall, m.fall)})
          w = std::max(w, energyError(x + u * (y - x), z, floor, m.windowLeakage));
        if (w > worst || std::isnan(w)) { worst = w; where = c; }
      }
      if (worst > t.worstCheckedMiss || std::isnan(worst)) {
        t.worstCheckedMiss = worst;
        t.worstCheckedSlew = where;
      }
      if (worst > spec.target) add.push_back({worst, where});
    }
    if (add.empty()) break;
    std::sort(add.rbegin(), add.rend());
    bool grew = false;
    for (const auto& [w, s] : add) {
      if (static_cast<int>(axis.size()) >= spec.maxPointsPerAxis) { t.capped = true; break; }
      axis.push_back(s);
      grew = true;
    }
    std::sort(axis.begin(), axis.end());
    if (!grew) break;
  }
  t.slews = axis;
  for (double s : axis) t.values.push_back(known.at(key(s)));
  return t;
}

} // namespace obleff
