#include "char/arc_sim.hpp"
#include "char/waveform.hpp"
#include "char/grid.hpp"
#include "char/levels.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace obleff {

// Measured on hd inv_1 at 0.307 V (32 points, 6 ps..1 ms slews): a point costs ~0.03 s
// against ~7 s of model loading, so the default is a tight setting:
// - reltol 1e-7 at every supply. 1e-6 is not enough: at 0.233 V hdll einvp_1's enable fall
//   (6 ps, 0.1 fF) was 49.5 us against 42.6 us with 1e-7 and 1e-8 (the error is Newton's, on
//   the DC point), hd einvp_1's fall_transition at a 53 ms slew moved 0.6 %; at 1.8 V hdll
//   mux2i_1 (extracted) S->Y when A0&!A1, 6 ps, 0.1 fF: 95.58 ps at 1e-6 against 94.60 ps at
//   1e-7 (1.0 %; 4x finer steps and trtol 0.05 moved neither).
// - nothing tighter, so the convergence check tightens the time axis only (trtol 0.05, 4x
//   finer steps): at 1.8 V reltol 1e-8 and 2e-8 stop with "timestep too small" (hd buf_1,
//   nor2_1, hdll mux2i_1 at 6 ps); below 0.6 V Newton cannot meet a reltol under 1e-7 on
//   leakage currents of ~1e-14 A (the model's own rounding; itl1 1000 or 5000, abstol 1e-17
//   alike), and ngspice falls back to gmin and source stepping, then to its "optran"
//   transient, whose default 10 us is far too short below 0.4 V (every deck now runs it for
//   1e4 s: templates' `optran` line), and returned an unsettled state: hd nand3_1 at
//   0.2025 V, A=0 B=C=1, out 0.0873 V at 3e-8 against 0.19962 V at 1e-7, 5e-8, 4e-8; hdll
//   nand3_1 at 0.233 V 0.0998 V at 7e-8 and 5e-8 against 0.23055 V at 1e-7. Where 1e-8 runs
//   it agrees with 1e-7 within 0.01 % (session 2).
// - itl1=5000: below 0.6 V the DC point needs more than ngspice's 100 Newton iterations, and
//   the fallback lands on a wrong point (hd nand3_1 at 0.21 V, A=B=1, C=0: 0.141 V instead of
//   0.2037 V). 1000 was not enough for hdll mux2i_1 at 0.233 V (S=0, A0=0, A1=1): Newton, gmin
//   and source stepping all failed and the transient started from Y = 0.081 V; with 5000
//   Newton converges to 0.2177 V, the DC point of the leakage deck (reltol 1e-6). A point
//   whose DC still fails is an error (PointResult::dcFailed), never a value.
// - abstol 1e-14 from 0.6 V up (currents there are 1e-9 A and more), 1e-16 below (leakage
//   1e-14 A). At 1.8 V with abstol 1e-16 hd nor2_1 stopped with "timestep too small" (Newton
//   on a side-input source's branch current).
// gmin: the corner's (Corner::shunts, char/shunts.hpp), set from the off currents of the
// smallest devices there and confirmed on inv_1 one decade lower; a fixed 1e-15 S moved
// transitions by 12-14 % at ss -40 C 0.35 V, where the devices conduct ~1e-20 A. The
// transient abstol stays by supply (below): with gmin alone lowered a decade and two, hd
// inv_1's table there moved by 0.019 % at most (a lower transient abstol was not tried).
// vntol=1e-7 V (absolute; it binds only on nodes near 0 V, where reltol x V is smaller): the
// DC point failed (Newton, gmin and source stepping) with 1e-9 on hdll mux2i_1 at 0.233 V
// (itl1 1000: a wrong state, Y 0.081 V for 0.2177 V) and on hd a21oi_1 at -40 C, 0.4325 V; with
// 1e-8 on hdll xnor2_1 at 0 C, 0.3125 V (a node at 0.2 mV); with 1e-7 all three converge.
// Against 1e-8 and 1e-9: delays, transitions and supply charge within 1.3e-4 below 0.45 V,
// identical at 1.8 V. Tighter fails sooner: with 1e-10 Newton failed on hd einvp_1 at 0.307 V.
// abstol=1e-17 stops the three-state deck's measurements.
double edgeSupplyEnergy(double vdd, double charge, double iBefore, double iAfter, double t1, double tCross,
                        double tEnd, double* leakage) {
  double leak = -iBefore * (tCross - t1) - iAfter * (tEnd - tCross);
  if (leakage) *leakage = std::abs(vdd * leak);
  return vdd * (-charge - leak);
}

Settle settledWindow(const std::vector<EnergyWindow>& windows, double floor, size_t* chosen) {
  for (size_t j = 0; j + 1 < windows.size(); ++j) {
    const EnergyWindow &w = windows[j], &next = windows[j + 1];
    if (w.cut || next.cut) return Settle::NeedsLongerHold;
    double band = kEnergySettleFraction * std::max(std::abs(w.energy), floor) +
                  kEnergyPrecisionOfLeakage * std::abs(next.leakage - w.leakage);
    if (std::abs(next.energy - w.energy) <= band) {
      *chosen = j;
      return Settle::Settled;
    }
  }
  // One window only: every candidate ends at the input ramp's end, 1536 transitions after the
  // output's crossing, where nothing of the edge is left to settle.
  if (windows.size() == 1 && !windows[0].cut) {
    *chosen = 0;
    return Settle::Settled;
  }
  return windows.empty() || windows.back().cut ? Settle::NeedsLongerHold : Settle::Never;
}

double currentTolerance(double vdd, double current) {
  return (vdd >= kArcAbstolSupply ? 1e-14 : 1e-16) + 1e-7 * std::abs(current);
}

static std::string simOptionsWith(const Corner& c, const char* trtol) {
  return fmt::format("reltol=1e-7 abstol={:g} vntol=1e-7 gmin={:g} itl1=5000 method=gear trtol={}",
                     currentTolerance(c.vdd, 0), c.shunts.gmin, trtol);
}
std::string ArcSimSetup::defaultSimOptions(const Corner& c) { return simOptionsWith(c, "0.1"); }
std::string ArcSimSetup::tightSimOptions(const Corner& c) { return simOptionsWith(c, "0.05"); }
std::string ArcSimSetup::simOptions() const { return tight ? tightSimOptions(corner) : defaultSimOptions(corner); }

std::string sanitizeName(const std::string& s) {
  std::string r;
  for (char c : s) r.push_back(std::isalnum(static_cast<unsigned char>(c)) ? c : '_');
  return r;
}

void learnHints(ArcSimSetup& setup, const std::vector<ArcSample>& samples, const std::vector<ArcValues>& values) {
  for (size_t i = 0; i < values.size(); ++i) {
    const ArcValues& v = values[i];
    double slowest = std::max({v.cellRise + v.riseTransition, v.cellFall + v.fallTransition, v.disableRise, v.disableFall});
    // The windows that decide an edge's energy end in the first half of the hold (simulateArc).
    setup.known.push_back({samples[i].slew, samples[i].load, std::max(20 * slowest, 2.5 * v.energyWindow), 20 * slowest});
  }
}

static double knownHold(const ArcSimSetup& s, double slew, double load, size_t column) {
  double best = 0;
  for (const auto& k : s.known)
    if (k[0] >= slew * 0.999 && k[1] >= load * 0.999 && (best == 0 || k[column] < best)) best = k[column];
  if (best > 0) return best;
  return s.holdHint > 0 ? s.holdHint : 40 * delayEstimate(s.corner.vdd);
}

double ArcSimSetup::holdFor(double slew, double load) const { return knownHold(*this, slew, load, 2); }
double ArcSimSetup::switchingHoldFor(double slew, double load) const { return knownHold(*this, slew, load, 3); }

// ngspice's smallest step follows the largest: a cap far above the input ramp makes
// the ramp's breakpoints fail with "timestep too small" (seen at 1e9 ramps; 1e6 is safe).
static double maxStep(double hold, double tramp, double divisor) { return std::min(hold / divisor, 1e6 * tramp); }

std::string rampPwl(int segments) {
  // A slow ramp into a small load switches the output in a small part of the ramp: with
  // a step cap of hold/50 alone, hd inv_1 at 0.307 V (3 ms slew, 0.1 fF) was 1.6 % off.
  auto level = [&](int k) { return fmt::format("'vstart+(vend-vstart)*{}/{}'", k, segments); };
  std::string s = "0 'vstart' 't1' 'vstart'";
  for (int k = 1; k <= segments; ++k) s += fmt::format(" 't1+tramp*{}/{}' {}", k, segments, level(k));
  return s;
}

double delayEstimate(double vdd) {
  // Calibrated on hdll inv_1 FO4 runs of this project: 70 us at 0.35 V, 18 us at 0.4 V.
  return 3e-11 + 7e-5 * std::pow(10.0, -(vdd - 0.35) / 0.11);
}

namespace {

std::string pinNode(const std::string& pin, const TimingArc& arc) {
  if (pin == "VPWR" || pin == "VPB") return "vpwr";
  if (pin == "VGND" || pin == "VNB") return "vgnd";
  if (pin == arc.relatedPin) return "in";
  if (pin == arc.pin) return "out";
  return "side_" + pin;
}

} // namespace

Params dutParams(const ArcSimSetup& setup, const std::map<std::string, int>& side, const std::string& label) {
  const Subckt& cell = *setup.cell;
  const Corner& c = setup.corner;
  Params common;
  common["label"] = label;
  common["process"] = c.process;
  common["temp"] = formatDouble(c.temperature);
  common["sim_options"] = setup.simOptions();
  common["vdd"] = formatDouble(c.vdd, 10);
  common["dut_subckt"] = toNgspiceSubckt(cell);
  common["dut_cell"] = cell.name;
  TimingArc a = setup.arc;
  a.sideInputs = side;
  // Side inputs are tied to the rails themselves, as in a netlist. A source of their own
  // (even through 1 ohm) leaves its branch current a Newton unknown that carries only the
  // Miller current of the gate; at reltol 1e-7 it stopped ngspice with "timestep too small"
  // (hd xnor2_1 B->Y when A at 1.8 V, hdll mux2i_1 S->Y at 1.44 V ss: "trouble with
  // vside_a1#branch").
  std::string pins;
  for (const auto& p : cell.pins) {
    auto it = side.find(p);
    pins += (pins.empty() ? "" : " ") + (it != side.end() ? std::string(it->second ? "vpwr" : "vgnd") : pinNode(p, a));
  }
  common["dut_pins"] = pins;
  // The input's edge: the corner's driver waveform (char/waveform.hpp); each deck sets which
  // edge its transients take (in_shape1, in_shape2).
  common["in_ramp"] = inputPwl(c);
  common["in_shape_params"] = inputShapeParams(c);
  return common;
}

namespace {

// The values of a point, or the error naming cell, arc, point and deck.
const Measures& pointValues(const PointResult& r, const Subckt& cell, const TimingArc& arc, const SimPoint& p,
                            double vdd) {
  if (!r.ok)
    fail(273, "{} arc {} at {} (VDD={} V): {}; deck {}", cell.name, arc.name(), p.id, vdd, r.problem, r.deck);
  if (r.dcFailed)
    fail(279, "{} arc {} at {} (VDD={} V): ngspice's DC operating point did not converge (Newton, gmin and source "
              "stepping failed), so the transient started from a wrong state; deck {}", cell.name, arc.name(), p.id,
         vdd, r.deck);
  return r.values;
}

} // namespace

std::vector<ArcValues> simulateArc(const ArcSimSetup& setup, const std::vector<ArcSample>& samples,
                                   SimContext& ctx) {
  const Subckt& cell = *setup.cell;
  const TimingArc& arc = setup.arc;
  if (arc.isThreeState())
    fail(271, "internal: simulateArc is for combinational arcs ({} {})", cell.name, arc.name());
  const Corner& c = setup.corner;
  const Thresholds& th = c.thresholds;
  const double vdd = c.vdd;
  bool outFallsFirst = arc.timingSense == "negative_unate";

  Params common = dutParams(setup, arc.sideInputs, cell.name + " " + arc.name() + " " + c.name());
  // The first transient's input rises, the second's falls.
  common["in_shape1"] = inputShapeFor(c, true);
  common["in_shape2"] = inputShapeFor(c, false);
  common["in_v1start"] = "0";
  common["in_v1end"] = formatDouble(vdd, 10);
  common["in_edge1"] = "rise";
  common["in_edge2"] = "fall";
  common["out_edge1"] = outFallsFirst ? "fall" : "rise";
  common["out_edge2"] = outFallsFirst ? "rise" : "fall";
  common["in_th1"] = formatDouble(th.inputRise * vdd, 10);
  common["in_th2"] = formatDouble(th.inputFall * vdd, 10);
  double outRiseTh = th.outputRise * vdd, outFallTh = th.outputFall * vdd;
  common["out_th1"] = formatDouble(outFallsFirst ? outFallTh : outRiseTh, 10);
  common["out_th2"] = formatDouble(outFallsFirst ? outRiseTh : outFallTh, 10);
  // A rising output is timed from the lower to the upper slew threshold, a falling one the other way.
  std::string riseFrom = formatDouble(th.slewLowerRise * vdd, 10), riseTo = formatDouble(th.slewUpperRise * vdd, 10);
  std::string fallFrom = formatDouble(th.slewUpperFall * vdd, 10), fallTo = formatDouble(th.slewLowerFall * vdd, 10);
  common["out_slew_from1"] = outFallsFirst ? fallFrom : riseFrom;
  common["out_slew_to1"] = outFallsFirst ? fallTo : riseTo;
  common["out_slew_from2"] = outFallsFirst ? riseFrom : fallFrom;
  common["out_slew_to2"] = outFallsFirst ? riseTo : fallTo;

  const double vStart = outFallsFirst ? vdd : 0.0, vMid = outFallsFirst ? 0.0 : vdd;
  std::vector<double> hold(samples.size()), switching(samples.size());
  for (size_t i = 0; i < samples.size(); ++i) {
    hold[i] = setup.holdFor(samples[i].slew, samples[i].load);
    switching[i] = setup.switchingHoldFor(samples[i].slew, samples[i].load);
  }
  std::vector<ArcValues> out(samples.size());
  std::vector<size_t> pending(samples.size());
  for (size_t i = 0; i < samples.size(); ++i) pending[i] = i;
  const int maxRounds = 7;   // hold grows 8x a round: 8^6 from the first guess
  for (int round = 0; round < maxRounds && !pending.empty(); ++round) {
    Sweep sweep;
    sweep.templateName = "arc_delay";
    sweep.common = common;
    sweep.label = sanitizeName(cell.name + "__" + arc.name() + "__" + c.name());
    for (size_t i : pending) {
      const ArcSample& s = samples[i];
      if (!(s.slew > 0) || !(s.load > 0))
        fail(272, "{} {}: slew {} and load {} must be positive", cell.name, arc.name(), s.slew, s.load);
      const InputEdge edge = inputEdgeOf(s.slew, c);
      double tramp = edge.full;
      double h = std::max(hold[i], 20 * tramp);
      hold[i] = h;
      double t1 = tramp;
      double tstop = t1 + tramp + h;
      SimPoint p;
      p.id = fmt::format("slew={:.4g} load={:.4g} hold={:.3g}", s.slew, s.load, h);
      p.params = {{"tramp", formatDouble(tramp, 10)}, {"cload", formatDouble(s.load, 10)},
                  {"t1", formatDouble(t1, 10)}, {"thold", formatDouble(h, 10)},
                  {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tstop, 10)},
                  {"tmax", formatDouble(maxStep(std::min(h, std::max(switching[i], 20 * tramp)), tramp, setup.tmaxDivisor), 6)},
                  {"t_rest", formatDouble(t1 / 2, 10)},
                  {"t_mid", formatDouble(t1 + tramp + h / 2, 10)},
                  {"t_end", formatDouble(tstop - 1e-3 * h, 10)},
                  {"t_in_end", formatDouble(t1 + tramp, 10)},
                  {"t_in_th1", formatDouble(t1 + edge.crossing(true, th.inputRise), 10)},
                  {"t_in_th2", formatDouble(t1 + edge.crossing(false, 1 - th.inputFall), 10)}};
      p.measures = {"vout_before1", "vout_mid1", "vout_before2", "vout_mid2", "vout_after2", "qin1", "qin2",
                    "ivdd_before1", "ivdd_after1", "ivdd_before2", "ivdd_after2"};
      for (const char* e : {"1", "2"}) {
        p.measures.push_back(fmt::format("qrest{}", e));
        for (int n : kEnergyWindowTransitions)
          for (const char* what : {"qvdd", "tw"}) p.measures.push_back(fmt::format("{}{}_{}", what, e, n));
      }
      sweep.points.push_back(p);
    }
    auto results = runSweep(sweep, ctx);
    retryDcFailures(sweep, results, ctx);
    std::vector<size_t> again;
    for (size_t k = 0; k < pending.size(); ++k) {
      size_t i = pending[k];
      const PointResult& r = results[k];
      const Measures& m = pointValues(r, cell, arc, sweep.points[k], vdd);
      double tol = setup.settleTolerance * vdd;
      // Leakage keeps a resting output a little off its rail below threshold: a logic
      // level is within 10 % of the rail. Settled: each edge's output no longer moves
      // (the second half of its hold changes it by < 0.2 % of VDD) and the second edge
      // ends within 1 % of where the first started.
      bool settled = std::abs(m.at("vout_before2") - vMid) <= 0.1 * vdd &&
                     std::abs(m.at("vout_before2") - m.at("vout_mid1")) <= 0.2 * tol &&
                     std::abs(m.at("vout_after2") - m.at("vout_mid2")) <= 0.2 * tol &&
                     std::abs(m.at("vout_after2") - m.at("vout_before1")) <= tol;
      if (!holdsLogicLevel(m.at("vout_before1"), vStart, vdd))
        throw LogicLevelLost(
            fmt::format("{} arc {} at VDD={} V: the output rests at {:.4g} V, {:.1f} % of VDD off its rail "
                        "{} V (a logic level is within {:.0f} %): the cell holds no logic level at this supply; choose "
                        "a supply at or above the floor `obleff mep --levels-of` reports (point {}, deck {})",
                        cell.name, arc.name(), vdd, m.at("vout_before1"), 100 * offRail(m.at("vout_before1"), vStart, vdd),
                        vStart, 100 * kLogicLevelFraction, sweep.points[k].id, r.deck),
            m.at("vout_before1"), vStart, vdd);
      // The first edge's output came more than half-way, then stopped short of its level: the
      // end state rests outside it, and no longer hold helps (hd inv_1 at 0.05 V with junction
      // geometry: the low output rests at 0.0151 V, 30 % of VDD; each 8x longer hold only cost
      // more, over 12 minutes before error 275).
      if (!settled && std::abs(m.at("vout_before2") - vStart) > 0.5 * vdd &&
          std::abs(m.at("vout_before2") - m.at("vout_mid1")) <= 0.2 * tol &&
          !holdsLogicLevel(m.at("vout_before2"), vMid, vdd))
        throw LogicLevelLost(
            fmt::format("{} arc {} at VDD={} V: after its first edge the output rests at {:.4g} V, {:.1f} % of VDD off "
                        "its rail {} V (a logic level is within {:.0f} %): the cell holds no logic level at this "
                        "supply; choose a supply at or above the floor `obleff mep --levels-of` reports (point {}, "
                        "deck {})",
                        cell.name, arc.name(), vdd, m.at("vout_before2"), 100 * offRail(m.at("vout_before2"), vMid, vdd),
                        vMid, 100 * kLogicLevelFraction, sweep.points[k].id, r.deck),
            m.at("vout_before2"), vMid, vdd);
      if (!settled) {
        if (round + 1 == maxRounds)
          fail(275, "{} arc {} at VDD={} V does not switch: after a hold of {:.3g} s the output is at "
                    "{:.4g} V / {:.4g} V (wanted {} / {} V within {:.0f} %); point {}, deck {}",
               cell.name, arc.name(), vdd, hold[i], m.at("vout_before2"), m.at("vout_after2"), vMid, vStart,
               setup.settleTolerance * 100, sweep.points[k].id, r.deck);
        hold[i] *= 8;
        switching[i] *= 8;   // the switching itself is slower than guessed
        again.push_back(i);
        continue;
      }
      for (const char* need : {"delay1", "delay2", "trans1", "trans2"})
        if (!m.count(need))
          fail(276, "{} arc {} at {}: the output settled but {} was not measured; deck {}", cell.name,
               arc.name(), sweep.points[k].id, need, r.deck);
      ArcValues& v = out[i];
      double d = th.slewDerate;
      if (outFallsFirst) {
        v.cellFall = m.at("delay1"); v.fallTransition = m.at("trans1") / d;
        v.cellRise = m.at("delay2"); v.riseTransition = m.at("trans2") / d;
      } else {
        v.cellRise = m.at("delay1"); v.riseTransition = m.at("trans1") / d;
        v.cellFall = m.at("delay2"); v.fallTransition = m.at("trans2") / d;
      }
      // The source delivers current into the pin on the rising edge: i(vin) < 0 there.
      v.riseCapacitance = -m.at("qin1") / vdd;
      v.fallCapacitance = m.at("qin2") / vdd;
      // Internal energy per output edge (the convention of the shipped sky130 tables): VDD
      // times the supply's charge over a window from the input edge, less the resting current
      // over that window (ngspice's source current is negative while the supply delivers), less
      // half the load's C.VDD^2 on either edge. STA adds C.VDD^2/2 per output edge, so a rise and
      // a fall add up to the supply's whole energy over the cycle. The resting current before
      // the output crosses its threshold is the transient's DC point; after it, the same
      // transient's own, its supply charge over the second half of the hold over that time. The
      // other transient's DC point (the end state's) differs from it by up to 9e-4 (hdll inv_1
      // at 0.16 V, 6 ms, 0.1 fF: 3.99959e-15 A against 3.99746e-15 A at the end of the hold;
      // ngspice resolves DC currents to its abstol, 1e-16 A), which over windows of hundreds of
      // transitions kept the energy from settling. The window is not the hold: a point's hold depends on the points finished
      // before it (learnHints), and below 0.4 V the hold's leakage is hundreds of times the
      // edge's energy (hdll nor2_1 A->Y at 0.233 V, 22.5 ms, 0.39 fF: fall_power 2.9e-18 J with
      // one hold, 4.5e-20 J with 8x it, when the charge was still summed by `meas integ`).
      const SimPoint& sp = sweep.points[k];
      double t1 = std::stod(sp.params.at("t1"));
      double tEnd = std::stod(sp.params.at("t_end")), tMid = std::stod(sp.params.at("t_mid"));
      double floor = energyErrorFloor(samples[i].load, vdd);
      // Each edge's energy over the candidate windows of the deck (each from the point's own delay
      // and transition, never from its hold), taken over the first one after which the supply
      // current has settled. Why not a fixed window: the supply current can come back to rest many
      // transitions after the output (hdll nor2_1 A->Y fall at 0.16 V, 2.52 ns, 1.62 fF: 24 % above
      // its resting value 6 transitions after the crossing, within 0.1 % after 48). Ended at 6
      // transitions, fall_power was -3.54e-18 J against -2.45e-18 J settled, and, the transition
      // growing with the load, bent against the load where the table interpolates linearly: the
      // landing check's off-grid point there missed by 8.5 %.
      Settle settle = Settle::Settled;
      double windowEnd = 0;
      auto internalEnergy = [&](int edge, double delay, double* windowLeakage) {
        std::string e = std::to_string(edge);
        // The input crosses its threshold where the deck's edge does (char/waveform.hpp).
        const double tInTh = std::stod(sp.params.at("t_in_th" + e));
        std::vector<EnergyWindow> windows;
        for (int n : kEnergyWindowTransitions) {
          EnergyWindow w;
          w.end = m.at(fmt::format("tw{}_{}", e, n));
          if (!windows.empty() && w.end <= windows.back().end) continue;
          w.cut = w.end > tMid;
          double tCross = std::clamp(tInTh + delay, t1, w.end);
          w.energy = edgeSupplyEnergy(vdd, m.at(fmt::format("qvdd{}_{}", e, n)), m.at("ivdd_before" + e),
                                      m.at("qrest" + e) / (tEnd - tMid), t1, tCross, w.end, &w.leakage) -
                     0.5 * samples[i].load * vdd * vdd;
          windows.push_back(w);
        }
        size_t j = 0;
        Settle s = settledWindow(windows, floor, &j);
        // Still moving after 1536 transitions, none cut: a stacked node recharging by subthreshold
        // current (hd nor2_1 A->Y fall at 1.8 V, 6 ps, 0.1 fF: 3.9e-10 A drawn 77 ns after the
        // edge against 1.6e-13 A at rest). The energy is taken over that last window, which
        // follows from the point's own transition as every other window does.
        if (s == Settle::Never) j = windows.size() - 1;
        else if (s != Settle::Settled) {
          settle = s;
          return 0.0;
        }
        windowEnd = std::max(windowEnd, windows[std::min(j + 1, windows.size() - 1)].end - t1);
        *windowLeakage = windows[j].leakage;
        return windows[j].energy;
      };
      double l1 = 0, l2 = 0;
      double e1 = internalEnergy(1, m.at("delay1"), &l1);
      double e2 = internalEnergy(2, m.at("delay2"), &l2);
      if (settle == Settle::NeedsLongerHold && round + 1 == maxRounds)
        fail(288, "{} arc {} at VDD={} V: the windows that decide an edge's energy end past the first half of the "
                  "hold even at {:.3g} s; point {}, deck {}", cell.name, arc.name(), vdd, hold[i], sp.id, r.deck);
      if (settle == Settle::NeedsLongerHold) {
        hold[i] *= 8;
        again.push_back(i);
        continue;
      }
      v.energyWindow = windowEnd;
      v.risePower = outFallsFirst ? e2 : e1;
      v.fallPower = outFallsFirst ? e1 : e2;
      v.riseWindowLeakage = outFallsFirst ? l2 : l1;
      v.fallWindowLeakage = outFallsFirst ? l1 : l2;
      v.leakageInputLow = -m.at("ivdd_before1");
      v.leakageInputHigh = -m.at("ivdd_before2");
      if (v.riseTransition <= 0 || v.fallTransition <= 0)
        fail(277, "{} arc {} at {}: non-positive transition; deck {}", cell.name, arc.name(),
             sweep.points[k].id, r.deck);
    }
    releaseDecks(results, ctx);
    pending = std::move(again);
  }
  return out;
}

} // namespace obleff

namespace obleff {

std::vector<ArcValues> simulateThreeStateArc(const ArcSimSetup& setup, const std::vector<ArcSample>& samples,
                                             SimContext& ctx) {
  const Subckt& cell = *setup.cell;
  const TimingArc& arc = setup.arc;
  if (arc.timingType != "three_state_enable")
    fail(278, "internal: simulateThreeStateArc takes the three_state_enable arc ({} {})", cell.name, arc.name());
  const Corner& c = setup.corner;
  const Thresholds& th = c.thresholds;
  const double vdd = c.vdd;
  std::string enabledLevel = arc.enableHigh ? formatDouble(vdd, 10) : "0";
  std::vector<ArcValues> out(samples.size());

  for (int driven = 1; driven >= 0; --driven) {
    const auto& side = driven ? arc.sideInputs : arc.sideInputsDrivenLow;
    if (side.empty() && cell.pins.size() > 6)
      fail(279, "{}: no data state drives the output to {} once enabled", cell.name, driven);
    Params common = dutParams(setup, side, cell.name + " " + arc.name() + " driving " + std::to_string(driven) +
                                               " " + c.name());

    // The pull resistor of the disable edge: 20x the enabled output's on-resistance at
    // VDD/2, so the pulled, enabled output stays within 5 % of its rail.
    Sweep rs;
    rs.templateName = "drive_resistance";
    rs.common = common;
    rs.label = sanitizeName(cell.name + "__" + arc.relatedPin + "__ron" + std::to_string(driven) + "__" + c.name());
    rs.points.push_back({"enabled, driving " + std::to_string(driven), {{"side_alters", ""}, {"ven", enabledLevel}}, {"iprobe"}});
    auto rr = runSweep(rs, ctx);
    requireAll(rs, rr);
    releaseDecks(rr, ctx);
    double ron = (vdd / 2) / rr[0].values.at("iprobe");
    double rpull = 20 * ron;

    bool outRises = driven == 1;   // on enable
    common["rpull"] = formatDouble(rpull, 6);
    common["pull_node"] = driven ? "vgnd" : "vpwr";
    common["leave_sign"] = driven ? "-" : "+";
    // The first transient's enable edge rises for an enable-high pin, the second goes back.
    common["in_shape1"] = inputShapeFor(c, arc.enableHigh);
    common["in_shape2"] = inputShapeFor(c, !arc.enableHigh);
    common["in_v0"] = arc.enableHigh ? "0" : formatDouble(vdd, 10);
    common["in_v1"] = arc.enableHigh ? formatDouble(vdd, 10) : "0";
    common["in_edge1"] = arc.enableHigh ? "rise" : "fall";
    common["in_edge2"] = arc.enableHigh ? "fall" : "rise";
    common["in_th1"] = formatDouble((arc.enableHigh ? th.inputRise : th.inputFall) * vdd, 10);
    common["in_th2"] = formatDouble((arc.enableHigh ? th.inputFall : th.inputRise) * vdd, 10);
    common["out_edge1"] = outRises ? "rise" : "fall";
    common["out_edge2"] = outRises ? "fall" : "rise";
    common["out_th1"] = formatDouble((outRises ? th.outputRise : th.outputFall) * vdd, 10);
    common["out_slew_from1"] = formatDouble((outRises ? th.slewLowerRise : th.slewUpperFall) * vdd, 10);
    common["out_slew_to1"] = formatDouble((outRises ? th.slewUpperRise : th.slewLowerFall) * vdd, 10);

    // Where along its ramp the enable pin crosses its threshold: the output is released there.
    const double enableCrossing = arc.enableHigh ? th.inputRise : 1 - th.inputFall;
    std::vector<double> hold(samples.size());
    for (size_t i = 0; i < samples.size(); ++i) hold[i] = setup.holdFor(samples[i].slew, samples[i].load);
    std::vector<size_t> pending(samples.size());
    for (size_t i = 0; i < samples.size(); ++i) pending[i] = i;
    const int maxRounds = 8;
    for (int round = 0; round < maxRounds && !pending.empty(); ++round) {
      Sweep sweep;
      sweep.templateName = "tristate";
      sweep.common = common;
      sweep.label = sanitizeName(cell.name + "__" + arc.relatedPin + "_to_" + arc.pin + "__tristate" +
                                 std::to_string(driven) + "__" + c.name());
      for (size_t i : pending) {
        const ArcSample& s = samples[i];
        const InputEdge edge = inputEdgeOf(s.slew, c);
        double tramp = edge.full;
        double h = std::max(hold[i], 20 * tramp);
        hold[i] = h;
        double t1 = tramp, tstop = t1 + tramp + h;
        SimPoint p;
        p.id = fmt::format("driving {} slew={:.4g} load={:.4g} hold={:.3g}", driven, s.slew, s.load, h);
        p.params = {{"tramp", formatDouble(tramp, 10)}, {"cload", formatDouble(s.load, 10)},
                    {"t1", formatDouble(t1, 10)}, {"thold", formatDouble(h, 10)},
                    {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tstop, 10)},
                    {"tmax", formatDouble(maxStep(h, tramp, setup.tmaxDivisor), 6)},
                    {"trel", formatDouble(t1 + edge.crossing(arc.enableHigh, enableCrossing), 10)},
                    {"t_mid", formatDouble(t1 + tramp + h / 2, 10)},
                    {"t_end", formatDouble(tstop - 1e-3 * h, 10)}};
        p.measures = {"vout_before1", "vout_mid1", "vout_end1", "vout_before2", "vout_end2", "qin1", "qin2"};
        sweep.points.push_back(p);
      }
      auto results = runSweep(sweep, ctx);
      retryDcFailures(sweep, results, ctx);
      std::vector<size_t> again;
      double railZ = driven ? 0.0 : vdd, railOn = driven ? vdd : 0.0;
      const double tol = setup.settleTolerance * vdd;
      for (size_t k = 0; k < pending.size(); ++k) {
        size_t i = pending[k];
        const PointResult& r = results[k];
        const Measures& m = pointValues(r, cell, arc, sweep.points[k], vdd);
        // Precharged: at the opposite rail. Enabled: within 10 % of its rail and no longer
        // moving (the second half of the hold changes it by < 0.2 % of VDD). Enabled and
        // pulled (DC): within 10 % of its rail (the pull takes 1/21 of the swing). Disabled:
        // it only has to leave its driven level by 10 % of VDD (the measured instant), not
        // decay through the pull's slow RC.
        bool settled = std::abs(m.at("vout_before1") - railZ) <= 0.1 * vdd &&
                       std::abs(m.at("vout_end1") - railOn) <= 0.1 * vdd &&
                       std::abs(m.at("vout_end1") - m.at("vout_mid1")) <= 0.2 * tol &&
                       std::abs(m.at("vout_before2") - railOn) <= 0.1 * vdd &&
                       std::abs(m.at("vout_end2") - m.at("vout_before2")) >= 0.1 * vdd;
        if (!settled || !m.count("delay1") || !m.count("delay2") || !m.count("trans1")) {
          if (round + 1 == maxRounds)
            fail(275, "{} arc {} at VDD={} V does not settle: after a hold of {:.3g} s the output is at "
                      "{:.4g} / {:.4g} (enable) and {:.4g} / {:.4g} V (disable); point {}, deck {}", cell.name,
                 arc.name(), vdd, hold[i], m.at("vout_before1"), m.at("vout_end1"), m.at("vout_before2"),
                 m.at("vout_end2"), sweep.points[k].id, r.deck);
          hold[i] *= 8;
          again.push_back(i);
          continue;
        }
        ArcValues& v = out[i];
        double d = th.slewDerate;
        double capEnable = (arc.enableHigh ? -m.at("qin1") : m.at("qin1")) / vdd;
        double capDisable = (arc.enableHigh ? m.at("qin2") : -m.at("qin2")) / vdd;
        if (driven) {
          v.cellRise = m.at("delay1"); v.riseTransition = m.at("trans1") / d; v.disableFall = m.at("delay2");
        } else {
          v.cellFall = m.at("delay1"); v.fallTransition = m.at("trans1") / d; v.disableRise = m.at("delay2");
        }
        // Pin capacitance of the enable pin, both data states averaged.
        double capRise = arc.enableHigh ? capEnable : capDisable, capFall = arc.enableHigh ? capDisable : capEnable;
        v.riseCapacitance += 0.5 * capRise;
        v.fallCapacitance += 0.5 * capFall;
      }
      releaseDecks(results, ctx);
      pending = std::move(again);
    }
  }
  return out;
}

} // namespace obleff
