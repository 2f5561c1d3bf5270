#include "char/shunts.hpp"
#include "char/arc_sim.hpp"
#include "char/energy.hpp"
#include "char/fo4_point.hpp"
#include "char/levels.hpp"
#include "kit/function.hpp"
#include "kit/kit.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>

namespace obleff {

double Shunts::dcFloor(double vdd) const { return std::max(dcAbstol, kRoundingPerVolt * vdd); }

Shunts Shunts::lower() const { return {gmin / 10, dcAbstol / 10}; }

std::string Shunts::describe(double vdd) const {
  return fmt::format("gmin {:g} S, DC abstol {:g} A, DC floor {:.3g} A", gmin, dcAbstol, dcFloor(vdd));
}

double decadeAtOrBelow(double x) {
  if (!(x > 0) || !std::isfinite(x)) fail(293, "internal: no decade below {}", x);
  int n = static_cast<int>(std::floor(std::log10(x)));
  // log10 of an exact decade can land a rounding below it (log10(1e-19) = -18.999...).
  if (std::pow(10.0, n + 1) <= x * (1 + 1e-12)) ++n;
  return std::stod(fmt::format("1e{}", n));   // the literal's double, as a deck or a test writes it
}

Shunts shuntsFromCurrents(const OffCurrents& i, double vdd) {
  if (!(i.nfet > 0) || !(i.pfet > 0) || !(vdd > 0))
    fail(293, "internal: shunts from off currents nfet {} A, pfet {} A at {} V", i.nfet, i.pfet, vdd);
  double imin = std::min(i.nfet, i.pfet);
  Shunts s;
  s.gmin = std::min(kGminCeiling, decadeAtOrBelow(kGminFraction * imin / vdd));
  s.dcAbstol = std::min(kDcAbstolCeiling, decadeAtOrBelow(kDcAbstolFraction * imin));
  return s;
}

OffCurrents measureOffCurrents(const std::string& process, double temperature, double vdd, SimContext& ctx) {
  // The smallest devices of the cells: w 0.42, l 0.15; junctions by the kit's 0.29 um
  // convention (ad = as = 0.42 x 0.29, pd = ps = 2 x (0.42 + 0.29)); the CDLs' stress
  // parameters unless the run drops them (--no-stress).
  const double w = 0.42, l = 0.15, extent = 0.29;
  std::string geometry = fmt::format("w={} l={} ad={} as={} pd={} ps={}", formatDouble(w), formatDouble(l),
                                     formatDouble(w * extent), formatDouble(w * extent), formatDouble(2 * (w + extent)),
                                     formatDouble(2 * (w + extent)));
  if (ctx.kit && ctx.kit->devices.stress) geometry += " sa=0.265 sb=0.265 sd=0.28";
  Sweep sweep;
  sweep.templateName = "off_current";
  sweep.label = sanitizeName("off_current__" + process + "__" + formatDouble(temperature) + "C");
  sweep.common["label"] = fmt::format("off currents at {} {} C", process, formatDouble(temperature));
  sweep.common["process"] = process;
  sweep.common["temp"] = formatDouble(temperature);
  sweep.common["geometry"] = geometry;
  // The probe's own shunt: 1e-24 S x 1.95 V is 1e-4 of the smallest current measured (the nfet
  // at ss -40 C 0.35 V, 2.4e-20 A); its reported currents are the model's own, which Newton's
  // abstol does not round.
  sweep.common["sim_options"] = "reltol=1e-6 abstol=1e-24 vntol=1e-7 gmin=1e-24 itl1=1000";
  SimPoint p;
  p.id = fmt::format("VDD={}", formatDouble(vdd, 10));
  p.params = {{"vdd", formatDouble(vdd, 10)}};
  p.measures = {"n_id", "n_ibd", "n_igidl", "p_id", "p_ibd", "p_igidl"};
  sweep.points.push_back(p);
  auto results = runSweep(sweep, ctx);
  requireAll(sweep, results);
  const Measures& m = results[0].values;
  OffCurrents i;
  i.nfet = m.at("n_id") + m.at("n_ibd") + m.at("n_igidl");
  i.pfet = m.at("p_id") + m.at("p_ibd") + m.at("p_igidl");
  if (!(i.nfet > 0) || !(i.pfet > 0) || !std::isfinite(i.nfet) || !std::isfinite(i.pfet))
    fail(291, "off currents at {} {} C, {}: nfet {} A, pfet {} A; a device off with its drain at VDD conducts "
              "some current, so the deck did not measure it; deck {}", process, formatDouble(temperature), p.id,
         i.nfet, i.pfet, results[0].deck);
  releaseDecks(results, ctx);
  return i;
}

ProbeMove probeMove(const ProbeValues& at, const ProbeValues& lower, double floor) {
  if (at.size() != lower.size()) fail(293, "internal: probes of {} and {} values", at.size(), lower.size());
  ProbeMove worst;
  for (size_t k = 0; k < at.size(); ++k) {
    if (at[k].name != lower[k].name) fail(293, "internal: probe values {} and {}", at[k].name, lower[k].name);
    double a = at[k].value, b = lower[k].value;
    double scale = std::max(std::abs(a), std::abs(b));
    double diff = std::abs(a - b);
    if (at[k].isCurrent) diff = std::max(0.0, diff - floor);   // below the floor a current moves by rounding
    double move = scale > 0 ? diff / scale : 0;
    if (move > worst.worst || worst.name.empty()) worst = {move, at[k].name, a, b};
  }
  return worst;
}

bool probeMoved(const ProbeMove& m) { return m.worst > kShuntProbeFraction; }

Shunts settleShunts(const Shunts& start, const std::function<ProbeValues(const Shunts&)>& probe,
                    const std::string& cornerName, double vdd, int* probesRun) {
  Shunts s = start;
  ProbeValues a = probe(s);
  int runs = 1;
  std::string tried;
  for (int step = 0;; ++step) {
    Shunts lo = s.lower();
    ProbeValues b = probe(lo);
    ++runs;
    ProbeMove m = probeMove(a, b, s.dcFloor(vdd));
    if (probesRun) *probesRun = runs;
    if (!probeMoved(m)) return s;
    tried += fmt::format("{}gmin {:g} -> {:g}: {} {:.6g} -> {:.6g} ({:.3g} %)", tried.empty() ? "" : "; ", s.gmin,
                         lo.gmin, m.name, m.a, m.b, 100 * m.worst);
    if (step == kShuntProbeSteps)
      fail(292, "{}: the simulator's shunts do not settle: {} decades below the currents' rule ({}) a value still "
                "moves by more than {} % a decade lower ({})", cornerName, kShuntProbeSteps, start.describe(vdd),
           100 * kShuntProbeFraction, tried);
    s = lo;
    a = std::move(b);
  }
}

ProbeValues inverterProbe(const Subckt& inv, const Corner& corner, const Shunts& s, SimContext& ctx) {
  ProbeValues r;
  auto leak = simulateLeakage(inv, corner.process, corner.temperature, s, {corner.vdd}, ctx).front();
  for (const auto& st : leak) r.push_back({"leakage " + st.state, st.current, true});
  // Where inv_1 holds no logic level no arc is timed (char stops there: LogicLevelLost), only DC decks
  // run (mep's level floors from its lowest supply up): the leakage alone is what they use. hd
  // inv_1 at tt -40 C 0.2 V (plain netlist): its high output rests at 0.14 V.
  double off = worstOffRail(recogniseFunction(inv), leak, corner.vdd);
  if (off > kLogicLevelFraction) {
    logWarn(294, fmt::format("shunts at {} ({} V): {} holds no logic level ({:.1f} % off its rail), so the count "
                             "rule compares its leakage only", corner.name(), formatDouble(corner.vdd, 4), inv.name,
                             100 * off));
    return r;
  }
  Corner c = corner;
  c.shunts = s;
  ArcSimSetup setup = inverterArc(inv, c);
  // A mid point of the tables: a gate delay's slew into ~2x inv_1's Cin (probeLibraryAxes'
  // first point).
  ArcValues v = simulateArc(setup, {{delayEstimate(corner.vdd), 4e-15}}, ctx).front();
  r.push_back({"cell_rise", v.cellRise, false});
  r.push_back({"cell_fall", v.cellFall, false});
  r.push_back({"rise_transition", v.riseTransition, false});
  r.push_back({"fall_transition", v.fallTransition, false});
  return r;
}

Shunts chooseShunts(const Subckt& inv, const Corner& corner, SimContext& ctx) {
  OffCurrents i = measureOffCurrents(corner.process, corner.temperature, corner.vdd, ctx);
  Shunts start = shuntsFromCurrents(i, corner.vdd);
  int probes = 0;
  Shunts s = settleShunts(start, [&](const Shunts& x) { return inverterProbe(inv, corner, x, ctx); }, corner.name(),
                          corner.vdd, &probes);
  logInfo(fmt::format("shunts at {} ({} V): off currents nfet {:.3g} A, pfet {:.3g} A; {} ({} probes of {})",
                      corner.name(), formatDouble(corner.vdd, 4), i.nfet, i.pfet, s.describe(corner.vdd), probes,
                      inv.name));
  return s;
}

} // namespace obleff
