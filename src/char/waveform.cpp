#include "char/waveform.hpp"
#include "char/arc_sim.hpp"
#include "char/levels.hpp"
#include "kit/function.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>

namespace obleff {

const std::vector<double>& waveformFractions() {
  // Dense in the tails, where a gate's edge leaves and approaches its rail slowly.
  static const std::vector<double> f = {0.01, 0.02, 0.03, 0.05, 0.07, 0.1,  0.15, 0.2,  0.25,
                                        0.3,  0.35, 0.4,  0.45, 0.5,  0.55, 0.6,  0.65, 0.7,
                                        0.75, 0.8,  0.85, 0.9,  0.93, 0.95, 0.97, 0.98, 0.99};
  return f;
}

namespace {

// One edge's normalised times (slew-threshold spans after its lower threshold), extended to
// swing fractions 0 and 1 by the slope of its first and last piece.
struct Shape {
  std::vector<double> f, tau;   // ascending f, from 0 to 1
};

Shape shapeOf(const std::vector<double>& tau) {
  const auto& f = waveformFractions();
  if (tau.size() != f.size())
    fail(297, "a driver waveform holds {} points where {} swing fractions are sampled: corner.json is from another "
              "obleff; rerun `obleff char`", tau.size(), f.size());
  Shape s;
  s.f.push_back(0);
  s.tau.push_back(tau[0] - (tau[1] - tau[0]) * f[0] / (f[1] - f[0]));
  for (size_t k = 0; k < f.size(); ++k) {
    if (k && !(tau[k] > tau[k - 1])) fail(297, "a driver waveform that does not move forward at {} % of its swing", 100 * f[k]);
    s.f.push_back(f[k]);
    s.tau.push_back(tau[k]);
  }
  size_t n = f.size();
  s.f.push_back(1);
  s.tau.push_back(tau[n - 1] + (tau[n - 1] - tau[n - 2]) * (1 - f[n - 1]) / (f[n - 1] - f[n - 2]));
  return s;
}

double tauAt(const Shape& s, double fraction) {
  double f = std::clamp(fraction, 0.0, 1.0);
  size_t k = std::upper_bound(s.f.begin(), s.f.end(), f) - s.f.begin();
  k = std::clamp<size_t>(k, 1, s.f.size() - 1);
  double u = (f - s.f[k - 1]) / (s.f[k] - s.f[k - 1]);
  return s.tau[k - 1] + u * (s.tau[k] - s.tau[k - 1]);
}

// The slew thresholds as swing fractions of an edge: a falling edge crosses its upper
// threshold (in volts) first.
std::pair<double, double> slewFractions(const Thresholds& t, bool rising) {
  return rising ? std::pair{t.slewLowerRise, t.slewUpperRise} : std::pair{1 - t.slewUpperFall, 1 - t.slewLowerFall};
}

} // namespace

double InputEdge::crossing(bool rising, double fraction) const {
  const auto& at = rising ? riseAt : fallAt;
  if (at.empty()) return full * fraction;   // the linear ramp
  std::vector<double> f = {0};
  f.insert(f.end(), waveformFractions().begin(), waveformFractions().end());
  f.push_back(1);
  std::vector<double> t = {0};
  t.insert(t.end(), at.begin(), at.end());
  t.push_back(rising ? riseEnd : fallEnd);
  double q = std::clamp(fraction, 0.0, 1.0);
  size_t k = std::clamp<size_t>(std::upper_bound(f.begin(), f.end(), q) - f.begin(), 1, f.size() - 1);
  double u = (q - f[k - 1]) / (f[k] - f[k - 1]);
  return full * (t[k - 1] + u * (t[k] - t[k - 1]));
}

InputEdge inputEdgeOf(double librarySlew, const Corner& c) {
  const Thresholds& th = c.thresholds;
  if (std::abs((th.slewUpperRise - th.slewLowerRise) - (th.slewUpperFall - th.slewLowerFall)) > 1e-9)
    fail(270, "rise and fall slew thresholds span different fractions ({}..{} vs {}..{}): one input ramp "
              "cannot serve both edges", th.slewLowerRise, th.slewUpperRise, th.slewLowerFall, th.slewUpperFall);
  // The library slew times the derate is the time between the slew thresholds.
  const double span = librarySlew * th.slewDerate;
  InputEdge e;
  if (c.waveform.empty()) {
    e.full = span / (th.slewUpperRise - th.slewLowerRise);
    return e;
  }
  Shape rise = shapeOf(c.waveform.rise), fall = shapeOf(c.waveform.fall);
  double riseLength = rise.tau.back() - rise.tau.front(), fallLength = fall.tau.back() - fall.tau.front();
  e.full = span * std::max(riseLength, fallLength);
  for (auto [shape, at, end] : {std::tuple{&rise, &e.riseAt, &e.riseEnd}, std::tuple{&fall, &e.fallAt, &e.fallEnd}}) {
    for (size_t k = 1; k + 1 < shape->tau.size(); ++k)
      at->push_back((shape->tau[k] - shape->tau.front()) * span / e.full);
    *end = (shape->tau.back() - shape->tau.front()) * span / e.full;
  }
  return e;
}

std::string inputPwl(const Corner& c) {
  if (c.waveform.empty()) return rampPwl();
  const auto& f = waveformFractions();
  std::string s = "0 'vstart' 't1' 'vstart'";
  for (size_t k = 0; k < f.size(); ++k)
    s += fmt::format(" 't1+tramp*u{}' 'vstart+(vend-vstart)*{}'", k, formatDouble(f[k]));
  s += " 't1+tramp*uend' 'vend'";
  return s;
}

namespace {
// The breakpoints of one edge as parameter assignments: "u0=0.01 u1=..." or alterparam lines.
std::string shapeAssignments(const Corner& c, bool rising, bool asAlter) {
  InputEdge e = inputEdgeOf(1.0, c);   // the breakpoints in units of `full` do not depend on the slew
  const auto& at = rising ? e.riseAt : e.fallAt;
  std::string s;
  for (size_t k = 0; k < at.size(); ++k)
    s += asAlter ? fmt::format("alterparam u{} = {}\n", k, formatDouble(at[k], 10))
                 : fmt::format(" u{}={}", k, formatDouble(at[k], 10));
  double end = rising ? e.riseEnd : e.fallEnd;
  s += asAlter ? fmt::format("alterparam uend = {}\n", formatDouble(end, 10)) : fmt::format(" uend={}", formatDouble(end, 10));
  return s;
}
} // namespace

std::string inputShapeParams(const Corner& c) {
  return c.waveform.empty() ? "" : ".param" + shapeAssignments(c, true, false);
}

std::string inputShapeFor(const Corner& c, bool rising) {
  return c.waveform.empty() ? "" : shapeAssignments(c, rising, true);
}

DriverWaveform measureDriverWaveform(const Subckt& inverter, const Corner& c, SimContext& ctx) {
  CellFunction fn = recogniseFunction(inverter);
  if (fn.signature() != "10") fail(297, "{} is not an inverter: no driver waveform from it", inverter.name);
  const std::string in = fn.inputs.front(), out = fn.output;
  auto pins = [&](const std::string& a, const std::string& y) {
    std::string s;
    for (const auto& p : inverter.pins)
      s += (s.empty() ? "" : " ") + (p == in                        ? a
                                     : p == out                     ? y
                                     : (p == "VPWR" || p == "VPB") ? std::string("vpwr")
                                                                    : std::string("vgnd"));
    return s;
  };
  // Four stages n0 -> n1 -> ... -> n4, each output also loading three copies (fan-out of 4).
  std::string stages;
  for (int k = 0; k < 4; ++k) {
    std::string a = "n" + std::to_string(k), y = "n" + std::to_string(k + 1);
    stages += fmt::format("X{} {} {}\n", k, pins(a, y), inverter.name);
    for (int l = 0; l < 3; ++l) stages += fmt::format("Xl{}_{} {} {}\n", k, l, pins(y, fmt::format("d{}_{}", k, l)), inverter.name);
  }
  const auto& f = waveformFractions();
  std::string measures;
  std::vector<std::string> names;
  for (size_t k = 0; k < f.size(); ++k)
    for (bool rising : {false, true}) {
      // n3 falls first (the input rises; three inversions), then rises.
      std::string name = fmt::format("{}{}", rising ? "rise" : "fall", k);
      double v = (rising ? f[k] : 1 - f[k]) * c.vdd;
      // The deck's one point is point 0: the template's {{point}} is not filled inside a parameter.
      measures += fmt::format("meas tran {} when v(n3)={} {}=1\necho \"OBLEFF 0 {} $&{}\"\n", name,
                              formatDouble(v, 10), rising ? "rise" : "fall", name, name);
      names.push_back(name);
    }
  Params common;
  common["label"] = inverter.name + " driver waveform " + c.name();
  common["process"] = c.process;
  common["temp"] = formatDouble(c.temperature);
  common["sim_options"] = ArcSimSetup::defaultSimOptions(c);
  common["vdd"] = formatDouble(c.vdd, 10);
  common["inv_subckt"] = toNgspiceSubckt(inverter);
  common["stages"] = stages;
  common["measures"] = measures;
  const double d = delayEstimate(c.vdd);
  std::string problem, deck;
  for (double hold = 60 * d; hold < 60 * d * 4096; hold *= 8) {
    Sweep sweep;
    sweep.templateName = "driver_waveform";
    sweep.common = common;
    sweep.label = sanitizeName(inverter.name + "__waveform__" + c.name());
    SimPoint p;
    const double tramp = 2 * d, t1 = tramp, tstop = t1 + 2 * tramp + 2 * hold;
    p.id = fmt::format("VDD={:.4g} hold={:.3g}", c.vdd, hold);
    p.params = {{"tramp", formatDouble(tramp, 10)}, {"t1", formatDouble(t1, 10)}, {"thold", formatDouble(hold, 10)},
                {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tstop, 10)},
                {"tmax", formatDouble(d / 50, 6)}, {"t_before", formatDouble(t1, 10)},
                {"t_held", formatDouble(t1 + tramp + hold, 10)}, {"t_end", formatDouble(tstop * (1 - 1e-6), 10)}};
    p.measures = names;
    for (const char* v : {"v_high0", "v_low1", "v_high2"}) p.measures.push_back(v);
    sweep.points.push_back(p);
    auto r = runSweep(sweep, ctx);
    // A supply at which the chain holds no logic level has no driver's edge: said at once, by
    // the criterion every bench shares (char/levels.hpp), never after a longer hold.
    for (auto [name, level] : {std::pair{"v_high0", c.vdd}, {"v_low1", 0.0}, {"v_high2", c.vdd}}) {
      auto it = r[0].values.find(name);
      if (it != r[0].values.end() && !holdsLogicLevel(it->second, level, c.vdd))
        throw LogicLevelLost(fmt::format("{} (the driver's edge: inv_1 in a chain at fan-out 4) at VDD={} V: its output "
                                         "rests at {:.4g} V ({}), not at its level {} V: the cell holds no logic level at "
                                         "this supply; choose a supply at or above the floor `obleff mep --levels-of` "
                                         "reports (point {}, deck {})",
                                         inverter.name, c.vdd, it->second, name, level, p.id, r[0].deck),
                             it->second, level, c.vdd);
    }
    if (!r[0].ok) {
      // An edge that has not reached a fraction within the hold: a longer one (the deck stays).
      problem = r[0].problem;
      deck = r[0].deck;
      continue;
    }
    const Measures& m = r[0].values;
    DriverWaveform w;
    for (bool rising : {true, false}) {
      std::vector<double> t;
      for (size_t k = 0; k < f.size(); ++k) t.push_back(m.at(fmt::format("{}{}", rising ? "rise" : "fall", k)));
      // The rise is measured after the fall: each edge from its own lower slew threshold.
      auto [lo, hi] = slewFractions(c.thresholds, rising);
      Shape raw;
      raw.f = f;
      raw.tau = t;
      double tLo = tauAt(raw, lo), tHi = tauAt(raw, hi);
      if (!(tHi > tLo)) fail(297, "{}: its edge does not cross its slew thresholds in order (deck {})", common["label"], r[0].deck);
      for (double& x : t) x = (x - tLo) / (tHi - tLo);
      (rising ? w.rise : w.fall) = t;
    }
    releaseDecks(r, ctx);
    shapeOf(w.rise);   // each edge moves forward at every fraction, or error 297
    shapeOf(w.fall);
    return w;
  }
  fail(297, "{}: the chain's third stage did not cross every fraction of its swing on both edges with holds up to "
            "{:.3g} s: {}; deck {}", common["label"], 60 * d * 512, problem, deck);
}

std::string describeWaveform(const DriverWaveform& w) {
  if (w.empty()) return "a linear ramp";
  auto tail = [](const std::vector<double>& t) {
    const auto& f = waveformFractions();
    return fmt::format("{:.2f}..{:.2f}", t.front() - (t[1] - t[0]) * f[0] / (f[1] - f[0]),
                       t.back() + (t.back() - t[t.size() - 2]) * (1 - f.back()) / (f.back() - f[f.size() - 2]));
  };
  return fmt::format("inv_1's own edge at fan-out 4 (its swing from 0 to 100 % at {} rising and {} falling, in "
                     "slew-threshold times after the lower slew threshold)", tail(w.rise), tail(w.fall));
}

} // namespace obleff
