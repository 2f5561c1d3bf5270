#include "char/arc_sim.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace obleff {

std::string ArcSimSetup::defaultSimOptions() { return "reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear"; }
std::string ArcSimSetup::tightSimOptions() { return "reltol=1e-5 abstol=1e-15 vntol=1e-8 method=gear"; }

std::string sanitizeName(const std::string& s) {
  std::string r;
  for (char c : s) r.push_back(std::isalnum(static_cast<unsigned char>(c)) ? c : '_');
  return r;
}

double fullRampOf(double slew, const Thresholds& t) {
  if (std::abs((t.slewUpperRise - t.slewLowerRise) - (t.slewUpperFall - t.slewLowerFall)) > 1e-9)
    fail(270, "rise and fall slew thresholds span different fractions ({}..{} vs {}..{}): one input ramp "
              "cannot serve both edges", t.slewLowerRise, t.slewUpperRise, t.slewLowerFall, t.slewUpperFall);
  // The library slew times the derate is the time between the slew thresholds.
  return slew * t.slewDerate / (t.slewUpperRise - t.slewLowerRise);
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

  Params common;
  common["label"] = cell.name + " " + arc.name() + " " + c.name();
  common["process"] = c.process;
  common["temp"] = formatDouble(c.temperature);
  common["sim_options"] = setup.simOptions;
  common["vdd"] = formatDouble(vdd, 10);
  common["dut_subckt"] = toNgspiceSubckt(cell);
  common["dut_cell"] = cell.name;
  std::string pins, sides;
  for (const auto& p : cell.pins) {
    pins += (pins.empty() ? "" : " ") + pinNode(p, arc);
    auto it = arc.sideInputs.find(p);
    if (it != arc.sideInputs.end())
      sides += fmt::format("Vside_{} side_{} 0 {}\n", p, p, it->second ? "{vdd}" : "0");
  }
  common["dut_pins"] = pins;
  common["side_sources"] = sides;
  common["in_v0"] = "0";
  common["in_v1"] = "{vdd}";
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
  std::vector<double> hold(samples.size(), setup.holdHint > 0 ? setup.holdHint : 40 * delayEstimate(vdd));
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
      double tramp = fullRampOf(s.slew, th);
      double h = std::max(hold[i], 20 * tramp);
      hold[i] = h;
      double t1 = tramp;
      double tstop = t1 + 2 * tramp + 2 * h;
      SimPoint p;
      p.id = fmt::format("slew={:.4g} load={:.4g} hold={:.3g}", s.slew, s.load, h);
      p.params = {{"tramp", formatDouble(tramp, 10)}, {"cload", formatDouble(s.load, 10)},
                  {"t1", formatDouble(t1, 10)}, {"thold", formatDouble(h, 10)},
                  {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tstop, 10)},
                  {"tmax", formatDouble(h / setup.tmaxDivisor, 6)},
                  {"t_before1", formatDouble(t1, 10)},
                  {"t_before2", formatDouble(t1 + tramp + h, 10)},
                  {"t_after2", formatDouble(tstop - 1e-3 * h, 10)}};
      p.measures = {"vout_before1", "vout_before2", "vout_after2", "qin1", "qin2"};
      sweep.points.push_back(p);
    }
    auto results = runSweep(sweep, ctx);
    std::vector<size_t> again;
    for (size_t k = 0; k < pending.size(); ++k) {
      size_t i = pending[k];
      const PointResult& r = results[k];
      if (!r.ok)
        fail(273, "{} arc {} at {} (VDD={} V): {}; deck {}", cell.name, arc.name(), sweep.points[k].id, vdd,
             r.problem, r.deck);
      const Measures& m = r.values;
      double tol = setup.settleTolerance * vdd;
      bool settled = std::abs(m.at("vout_before1") - vStart) <= tol &&
                     std::abs(m.at("vout_before2") - vMid) <= tol &&
                     std::abs(m.at("vout_after2") - vStart) <= tol;
      if (std::abs(m.at("vout_before1") - vStart) > tol)
        fail(274, "{} arc {} at VDD={} V: the output rests at {:.4g} V, not at its rail {} V: the cell "
                  "holds no logic level at this supply (point {}, deck {})", cell.name, arc.name(), vdd,
             m.at("vout_before1"), vStart, sweep.points[k].id, r.deck);
      if (!settled) {
        if (round + 1 == maxRounds)
          fail(275, "{} arc {} at VDD={} V does not switch: after a hold of {:.3g} s the output is at "
                    "{:.4g} V / {:.4g} V (wanted {} / {} V within {:.0f} %); point {}, deck {}",
               cell.name, arc.name(), vdd, hold[i], m.at("vout_before2"), m.at("vout_after2"), vMid, vStart,
               setup.settleTolerance * 100, sweep.points[k].id, r.deck);
        hold[i] *= 8;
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
