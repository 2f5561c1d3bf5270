#include "verify/reference_arc.hpp"
#include "char/waveform.hpp"
#include "char/arcs.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace obleff {

// The options of char's arc decks (ArcSimSetup::defaultSimOptions; the reasons for each value
// are the comment at the top of src/char/arc_sim.cpp), the same values:
// - reltol 1e-7: 1e-6 moved delays by up to 1 %; tighter stops at 1.8 V with "timestep too
//   small" and below 0.6 V Newton cannot meet it on ~1e-14 A leakage currents.
// - abstol 1e-14 A from 0.6 V up, 1e-16 A below (leakage ~1e-14 A there); 1e-16 at 1.8 V stopped
//   a nor2_1 on a source's branch current.
// - vntol 1e-7 V and itl1 5000: the DC point of low-supply cells failed or landed on a wrong
//   state with a smaller vntol or fewer Newton iterations.
// - gmin: the corner's (Corner::shunts), chosen from the smallest devices' off currents.
// - method gear and trtol 0.1, as char. trtol 0.05 (char's convergence rerun's) stopped hd
//   nor2_1 B->Y at 1.8 V (20 ps, 2 fF) with "timestep too small" on the drive's branch at the
//   ramp's start; the reference is tighter by its step cap instead (kSwitchSteps below: 200
//   steps across the output's switching, where char's cap is its hold / 50).
std::string referenceSimOptions(const Corner& c) {
  double abstol = c.vdd >= 0.6 ? 1e-14 : 1e-16;
  return fmt::format("reltol=1e-7 abstol={:g} vntol=1e-7 gmin={:g} itl1=5000 method=gear trtol=0.1", abstol,
                     c.shunts.gmin);
}

namespace {

// A resting output within this fraction of VDD of its rail holds its logic level (the same
// 10 % every obleff level check applies: below threshold leakage keeps a resting output a
// little off its rail).
constexpr double kLevelFraction = 0.10;
// Settled: the second half of the hold moves the output by less than this fraction of VDD.
constexpr double kStillFraction = 0.002;
// The hold grows 8x a round, at most this many rounds (8^6 from the first guess).
constexpr int kHoldRounds = 7;
// Steps across the output's switching (from the ramp's start to the far slew threshold) in
// the measured run; the scout run only finds that time, with (ramp + hold) / kScoutSteps.
constexpr double kSwitchSteps = 200;
constexpr double kScoutSteps = 500;
// Hold after the switching, as a multiple of its time (char's is 20x its slowest delay +
// transition, the same multiple).
constexpr double kHoldMultiple = 20;

std::string deckName(const std::string& s) {
  std::string r;
  for (char c : s) r.push_back(std::isalnum(static_cast<unsigned char>(c)) ? c : '_');
  return r;
}

// First hold: a generous guess of the switching time; the scout lengthens it until the output
// settles and the measured run takes its own from what the scout saw. On-current of a small
// sky130 stage ~1e-4 A at 1.8 V, falling a decade every 70 mV below 0.75 V (hd inv_1 at 0.19 V
// switches ~2 fF in ~0.24 ms: ~1e-12 A).
double firstHold(double vdd, double load, double tramp) {
  double ion = 1e-4 * std::pow(10.0, std::min(0.0, (vdd - 0.75) / 0.07));
  return 2 * tramp + kHoldMultiple * (load + 5e-15) * vdd / ion;
}

// Each edge of each point: the related pin's direction, the hold, and whether the scout ran.
struct EdgeRun {
  size_t point = 0;
  bool inputRises = true;
  double hold = 0;
  int rounds = 0;
  bool scouted = false;
  double stepCap = 0;    // s, the measured run's tmax
};

} // namespace

std::vector<ReferenceArcValues> simulateReferenceArc(const ReferenceCircuit& cell, const ReferenceArc& arc,
                                                     const Corner& corner, const std::vector<ReferencePoint>& points,
                                                     SimContext& ctx) {
  const Thresholds& th = corner.thresholds;
  const double vdd = corner.vdd;
  const double spanRise = th.slewUpperRise - th.slewLowerRise, spanFall = th.slewUpperFall - th.slewLowerFall;
  if (!(spanRise > 0) || !(spanFall > 0) || !(th.slewDerate > 0))
    fail(482, "{} {}: slew thresholds {}..{} (rise), {}..{} (fall) and derate {} give no ramp", cell.name, arc.name,
         th.slewLowerRise, th.slewUpperRise, th.slewLowerFall, th.slewUpperFall, th.slewDerate);

  Params common;
  common["label"] = cell.name + " " + arc.name + " " + corner.name() + " (reference)";
  common["process"] = corner.process;
  common["temp"] = formatDouble(corner.temperature, 10);
  common["sim_options"] = referenceSimOptions(corner);
  common["vdd"] = formatDouble(vdd, 10);
  common["subckt"] = referenceSubckt(cell);
  common["cell_name"] = cell.name;
  std::string nodes;
  for (const auto& p : cell.pins) {
    std::string node;
    if (p == "VPWR" || p == "VPB") node = "vpwr";
    else if (p == "VGND" || p == "VNB") node = "vgnd";
    else if (p == arc.relatedPin) node = "in";
    else if (p == arc.pin) node = "out";
    else if (arc.sideInputs.count(p)) node = arc.sideInputs.at(p) ? "vpwr" : "vgnd";
    else
      fail(484, "{} ({}:{}) pin {}: neither a rail, the arc {}'s pins, nor one of its side inputs", cell.name,
           cell.cdlPath, cell.line, p, arc.name);
    nodes += (nodes.empty() ? "" : " ") + node;
  }
  common["cell_nodes"] = nodes;
  auto volts = [&](double fraction) { return formatDouble(fraction * vdd, 10); };
  common["v_delay_rise"] = volts(th.outputRise);
  common["v_delay_fall"] = volts(th.outputFall);
  common["v_lower_rise"] = volts(th.slewLowerRise);
  common["v_upper_rise"] = volts(th.slewUpperRise);
  common["v_lower_fall"] = volts(th.slewLowerFall);
  common["v_upper_fall"] = volts(th.slewUpperFall);

  // The drive's edge. With the corner's driver waveform (the edge char characterises with,
  // char/waveform.hpp: at each swing fraction, the time after the lower slew threshold in units
  // of the time between the thresholds), each edge is rebuilt here from those numbers: its
  // breakpoints w0..wN and wend in units of its own length. Without one, a linear ramp: the slew
  // times the derate is the time between the slew thresholds, which span (upper - lower) of the swing.
  const DriverWaveform& wave = corner.waveform;
  const std::vector<double>& fractions = waveformFractions();
  struct DriveEdge {
    double length = 0;             // in slew-threshold spans, swing 0 to 1
    std::vector<double> w;         // breakpoints at each fraction, 0..1 of the length
  };
  auto driveEdge = [&](bool rises) {
    DriveEdge d;
    if (wave.empty()) {
      d.length = 1 / (rises ? spanRise : spanFall);
      return d;
    }
    const std::vector<double>& tau = rises ? wave.rise : wave.fall;
    if (tau.size() != fractions.size())
      fail(487, "{}: the corner's driver waveform holds {} points for {} swing fractions", cell.name, tau.size(),
           fractions.size());
    size_t n = tau.size();
    // Swing 0 and 1 by the slope of the first and last pieces.
    double t0 = tau[0] - (tau[1] - tau[0]) * fractions[0] / (fractions[1] - fractions[0]);
    double t1 = tau[n - 1] + (tau[n - 1] - tau[n - 2]) * (1 - fractions[n - 1]) / (fractions[n - 1] - fractions[n - 2]);
    d.length = t1 - t0;
    for (double t : tau) d.w.push_back((t - t0) / d.length);
    return d;
  };
  const DriveEdge driveRise = driveEdge(true), driveFall = driveEdge(false);
  auto rampOf = [&](double slew, bool rises) { return slew * th.slewDerate * (rises ? driveRise : driveFall).length; };
  // Where along its edge (0..1) the drive crosses a swing fraction.
  auto along = [&](bool rises, double fraction) {
    const DriveEdge& d = rises ? driveRise : driveFall;
    if (d.w.empty()) return fraction;
    std::vector<double> f = {0}, w = {0};
    f.insert(f.end(), fractions.begin(), fractions.end());
    w.insert(w.end(), d.w.begin(), d.w.end());
    f.push_back(1);
    w.push_back(1);
    size_t k = std::clamp<size_t>(std::upper_bound(f.begin(), f.end(), fraction) - f.begin(), 1, f.size() - 1);
    return w[k - 1] + (fraction - f[k - 1]) / (f[k] - f[k - 1]) * (w[k] - w[k - 1]);
  };
  if (wave.empty()) {
    common["drive_pwl"] = "0 'vfrom' 'tstart' 'vfrom' 'tstart+tramp' 'vto'";
    common["drive_params"] = "";
  } else {
    common["drive_pwl"] = "0 'vfrom' 'tstart' 'vfrom'";
    common["drive_params"] = ".param";
    for (size_t k = 0; k < fractions.size(); ++k) {
      common["drive_pwl"] += fmt::format(" 'tstart+tramp*w{}' 'vfrom+(vto-vfrom)*{}'", k, formatDouble(fractions[k]));
      common["drive_params"] += fmt::format(" w{}={}", k, formatDouble(driveRise.w[k], 10));
    }
    common["drive_pwl"] += " 'tstart+tramp' 'vto'";
  }
  auto driveShape = [&](bool rises) {
    std::string s;
    const DriveEdge& d = rises ? driveRise : driveFall;
    for (size_t k = 0; k < d.w.size(); ++k) s += fmt::format("alterparam w{} = {}\n", k, formatDouble(d.w[k], 10));
    return s;
  };

  std::vector<EdgeRun> runs;
  for (size_t i = 0; i < points.size(); ++i) {
    if (!(points[i].slew > 0) || !(points[i].load > 0))
      fail(482, "{} {}: slew {} s and load {} F must be positive", cell.name, arc.name, points[i].slew, points[i].load);
    for (bool rises : {true, false})
      runs.push_back({i, rises, firstHold(vdd, points[i].load, rampOf(points[i].slew, rises))});
  }
  std::vector<ReferenceArcValues> out(points.size());
  std::vector<size_t> pending(runs.size());
  for (size_t k = 0; k < runs.size(); ++k) pending[k] = k;
  while (!pending.empty()) {
    Sweep sweep;
    sweep.templateName = "reference_arc";
    sweep.common = common;
    sweep.label = deckName("reference__" + cell.name + "__" + arc.name + "__" + corner.name());
    for (size_t k : pending) {
      const EdgeRun& e = runs[k];
      const ReferencePoint& pt = points[e.point];
      double tramp = rampOf(pt.slew, e.inputRises);
      double tstart = tramp, tstop = tstart + tramp + e.hold;
      double cap = e.scouted ? e.stepCap : (tramp + e.hold) / kScoutSteps;
      // ngspice's smallest step follows its largest: char saw a cap 1e9 x the ramp fail on
      // the ramp's corners with "timestep too small", 1e6 x run; this stays 10x inside that.
      cap = std::min(cap, 1e5 * tramp);
      SimPoint p;
      p.id = fmt::format("{} input {} slew={:.4g} load={:.4g} hold={:.3g}{}", arc.name, e.inputRises ? "rising" : "falling",
                         pt.slew, pt.load, e.hold, e.scouted ? "" : " (scout)");
      p.params = {{"tstart", formatDouble(tstart, 10)}, {"tramp", formatDouble(tramp, 10)},
                  {"drive_shape", driveShape(e.inputRises)},
                  {"vfrom", e.inputRises ? "0" : formatDouble(vdd, 10)},
                  {"vto", e.inputRises ? formatDouble(vdd, 10) : "0"}, {"cout", formatDouble(pt.load, 10)},
                  {"tstep", formatDouble(cap, 6)}, {"tmax", formatDouble(cap, 6)}, {"tstop", formatDouble(tstop, 10)},
                  {"t_mid", formatDouble(tstart + tramp + e.hold / 2, 10)},
                  {"t_end", formatDouble(tstop - e.hold / 1000, 10)}};
      p.measures = {"v_start", "v_mid", "v_end", "q_drive", "t_delay_rise", "t_delay_fall",
                    "t_lower_rise", "t_upper_rise", "t_lower_fall", "t_upper_fall"};
      sweep.points.push_back(p);
    }
    auto results = runSweep(sweep, ctx);
    std::vector<size_t> again;
    for (size_t j = 0; j < pending.size(); ++j) {
      EdgeRun& e = runs[pending[j]];
      const PointResult& r = results[j];
      const SimPoint& sp = sweep.points[j];
      const Measures& m = r.values;
      auto need = [&](const char* name) {
        auto it = m.find(name);
        if (it == m.end())
          fail(477, "{} {} at VDD={} V, point {}: {} was not measured ({}); deck {}", cell.name, arc.name, vdd, sp.id,
               name, r.problem.empty() ? "no value" : r.problem, r.deck);
        return it->second;
      };
      if (r.dcFailed)
        fail(479, "{} {} at VDD={} V, point {}: ngspice's DC operating point did not converge (Newton, gmin and source "
                  "stepping failed); deck {}", cell.name, arc.name, vdd, sp.id, r.deck);
      double vStart = need("v_start"), vMid = need("v_mid"), vEnd = need("v_end");
      double restRail = vStart < vdd / 2 ? 0 : vdd, farRail = vdd - restRail;
      if (std::abs(vStart - restRail) > kLevelFraction * vdd)
        fail(480, "{} {} at VDD={} V, point {}: before the edge the output rests at {:.4g} V, {:.1f} % of VDD off its "
                  "rail {} V (a logic level is within {:.0f} %); deck {}", cell.name, arc.name, vdd, sp.id, vStart,
             100 * std::abs(vStart - restRail) / vdd, restRail, 100 * kLevelFraction, r.deck);
      bool reached = std::abs(vEnd - farRail) <= kLevelFraction * vdd && std::abs(vEnd - vMid) <= kStillFraction * vdd;
      if (!reached) {
        if (++e.rounds >= kHoldRounds)
          fail(478, "{} {} at VDD={} V, point {}: the output does not reach its level: {:.4g} V at the end of a {:.3g} s "
                    "hold ({:.4g} V halfway), wanted within {:.0f} % of {} V and still; deck {}", cell.name, arc.name,
               vdd, sp.id, vEnd, e.hold, vMid, 100 * kLevelFraction, farRail, r.deck);
        e.hold *= 8;
        again.push_back(pending[j]);
        continue;
      }
      bool outRises = farRail > restRail;
      double tstart = std::stod(sp.params.at("tstart")), tramp = std::stod(sp.params.at("tramp"));
      double tLower = need(outRises ? "t_lower_rise" : "t_lower_fall");
      double tUpper = need(outRises ? "t_upper_rise" : "t_upper_fall");
      double tDelay = need(outRises ? "t_delay_rise" : "t_delay_fall");
      double tFar = outRises ? tUpper : tLower, tNear = outRises ? tLower : tUpper;
      if (!(tFar > tNear) || !(tNear > tstart))
        fail(481, "{} {} at VDD={} V, point {}: the output's slew thresholds are crossed out of order ({:.6g} s, then "
                  "{:.6g} s, the edge starting at {:.6g} s); deck {}", cell.name, arc.name, vdd, sp.id, tNear, tFar,
             tstart, r.deck);
      if (!e.scouted) {
        // The measured run: a hold and a step cap of its own from the switching time seen here.
        double tSwitch = std::max(tFar, tDelay) - tstart;
        e.scouted = true;
        e.hold = std::max(kHoldMultiple * tSwitch, 2 * tramp);
        e.stepCap = tSwitch / kSwitchSteps;
        e.rounds = 0;
        again.push_back(pending[j]);
        continue;
      }
      // The input crosses its threshold where the drive's edge does (exact: no sampling of the drive).
      double inFraction = e.inputRises ? th.inputRise : 1 - th.inputFall;
      double delay = tDelay - (tstart + along(e.inputRises, inFraction) * tramp);
      double transition = (tFar - tNear) / th.slewDerate;
      // The drive delivers the pin's charge on a rising edge (ngspice's source current is then
      // negative) and takes it back on a falling one.
      double q = need("q_drive");
      double pinCap = (e.inputRises ? -q : q) / vdd;
      if (!(pinCap > 0))
        fail(481, "{} {} at VDD={} V, point {}: the related pin's charge {:.4g} C gives no capacitance; deck {}",
             cell.name, arc.name, vdd, sp.id, q, r.deck);
      ReferenceArcValues& v = out[e.point];
      (outRises ? v.cellRise : v.cellFall) = delay;
      (outRises ? v.riseTransition : v.fallTransition) = transition;
      (e.inputRises ? v.riseCapacitance : v.fallCapacitance) = pinCap;
    }
    releaseDecks(results, ctx);
    pending = std::move(again);
  }
  // Both input edges must have moved the output both ways: a unate arc switches it each time.
  for (size_t i = 0; i < points.size(); ++i)
    if (!(out[i].riseTransition > 0) || !(out[i].fallTransition > 0))
      fail(481, "{} {} at VDD={} V, slew {:.4g} s load {:.4g} F: the two input edges did not give a rising and a falling "
                "output", cell.name, arc.name, vdd, points[i].slew, points[i].load);
  return out;
}

} // namespace obleff
