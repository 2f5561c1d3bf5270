#include "char/energy.hpp"
#include "char/levels.hpp"
#include "char/arc_sim.hpp"
#include "kit/function.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>

namespace obleff {

// gmin and abstol: the bench's (EnergyBench::shunts, char/shunts.hpp), chosen from the device
// currents at the lowest supply the deck sweeps, where they are smallest (a fixed gmin=1e-15
// was 2e-16 A at 0.2 V, above an off nfet's whole 1.5e-18 A at -40 C; ngspice's default
// 1e-12 S had moved hd inv_1's minimum to 0.307 V). One deck sweeps VDD from 0.1 to 1.8 V,
// so one reltol: 1e-6; the energies are charge integrals over whole cycles, checked against
// C.V^2 (docs/mep.md).
// itl1=1000: see ArcSimSetup::defaultSimOptions (DC points below 0.6 V).
// vntol=1e-6 V: at 1e-9 V (and at 1e-7 V) Newton never met it on extracted cells with stress
// near 0.2 V (hd nor2_4 at 0.20 and 0.26 V: every stepping failed, and the transient-op fallback
// left a false solution, 0.0497 V where the output rests at 3.2e-5 V); 1 uV is 5e-6 of the
// lowest supply searched and moves a cycle's charge by ~1e-21 C of its ~1e-15 C.
// abstol: the transient's, by supply. Below 0.6 V the bench's shunt abstol, chosen from the off
// currents at the lowest supply searched; from 0.6 V up the abstol char's arcs take there
// (currentTolerance, char/arc_sim.cpp: 1e-14 A, where the currents are 1e-9 A and more). The
// lowest supply's abstol at every supply stopped `obleff mep` over its own default range
// (issue 42): hdll inv_1 at 1.01 V, hd at 0.94 V with abstol 1e-18 A ended on "timestep too
// small ... initial timepoint" (error 285).
double cycleTransientAbstol(const Shunts& s, double vdd) {
  return vdd >= kArcAbstolSupply ? std::max(s.dcAbstol, currentTolerance(vdd, 0)) : s.dcAbstol;
}
static std::string energySimOptions(const Shunts& s, double vdd) {
  return fmt::format("reltol=1e-6 abstol={:g} vntol=1e-6 gmin={:g} itl1=1000 method=gear trtol=0.1",
                     cycleTransientAbstol(s, vdd), s.gmin);
}
// DC operating points (leakage, logic levels) at reltol 1e-5, vntol 10 uV: tighter, Newton
// failed at -40 C (hd inv_1 at 0.16-0.22 V, with and without stress) and ngspice's transient-op
// fallback left the supply and ground currents 8 % to 3.5x apart. 1e-5 of a leakage current is
// far inside the 2 % it is checked to; 10 uV moves a subthreshold current by ~0.03 %. A point
// that still gives no DC solution (isDcSolution) is run again at each looser step of the
// ladder (hd a21oi_1 extracted at -40 C, 0.49 V: only reltol 1e-3 converged).
// The last step keeps the first's tolerances and lets ngspice's transient operating point run
// for 1e4 s (1 s steps) where Newton and both steppings fail: near 0.2 V at -40 C an off stack's
// middle node charges through ~1e-18 S (time constants of minutes), and every tolerance failed
// on hdll nor2_4 with both inputs high (the ground took 3.7e-14 A for the supply's 5e-19 A);
// with 1e4 s of transient both came inside the deck's floor. Only there: as every step's fallback
// it stopped on "timestep too small" where the default 10 us fallback and a looser step succeed
// (hd nand3_1 at tt -40 C, 0.2 V, all inputs low).
static std::string leakageSimOptions(const Shunts& s, int retry) {
  struct Step { const char *reltol, *vntol, *itl1; };
  static const Step kSteps[] = {{"1e-5", "1e-5", "1000"}, {"1e-4", "1e-4", "5000"}, {"1e-3", "1e-4", "5000"},
                                {"1e-5", "1e-5", "1000"}};
  const Step& k = kSteps[retry];
  return fmt::format("reltol={} abstol={:g} vntol={} gmin={:g} itl1={}", k.reltol, s.dcAbstol, k.vntol, s.gmin, k.itl1);
}
static std::string leakageOpPrelude(int retry) { return retry == 3 ? "optran 1 1 1 1 1e4 0" : ""; }
constexpr int kLeakageRetries = 3;


namespace {

std::string nodeFor(const std::string& pin, const std::map<std::string, std::string>& signal,
                    const std::string& supply) {
  if (pin == "VPWR" || pin == "VPB") return supply;
  if (pin == "VGND" || pin == "VNB") return "vgnd";
  auto it = signal.find(pin);
  if (it == signal.end()) fail(280, "internal: pin {} has no node", pin);
  return it->second;
}

std::string instancePins(const Subckt& s, const std::map<std::string, std::string>& signal,
                         const std::string& supply) {
  std::string r;
  for (const auto& p : s.pins) r += (r.empty() ? "" : " ") + nodeFor(p, signal, supply);
  return r;
}

// Side inputs at the sensitising state, shared by DUT and load copies.
std::string sideSources(const TimingArc& arc, const std::string& supplyParam) {
  std::string s;
  for (const auto& [p, v] : arc.sideInputs)
    s += fmt::format("Vside_{} side_{} 0 {}\n", p, p, v ? "{" + supplyParam + "}" : "0");
  return s;
}

std::map<std::string, std::string> dutSignals(const TimingArc& arc, const std::string& in, const std::string& out) {
  std::map<std::string, std::string> m;
  m[arc.relatedPin] = in;
  m[arc.pin] = out;
  for (const auto& [p, v] : arc.sideInputs) m[p] = "side_" + p;
  return m;
}

std::string loadInstances(const EnergyBench& b) {
  if (b.load == "20f") return "Cload out 0 20f\n";
  if (b.load != "fo4") fail(281, "load '{}': use fo4 or 20f", b.load);
  std::string s;
  for (int k = 0; k < 4; ++k) {
    auto sig = dutSignals(b.arc, "out", "load_out" + std::to_string(k));
    s += fmt::format("Xload{} {} {}\n", k, instancePins(*b.dut, sig, "vload"), b.dut->name);
  }
  return s;
}

std::string stateName(const CellFunction& f, unsigned v) {
  std::string s;
  for (size_t i = 0; i < f.inputs.size(); ++i)
    s += (s.empty() ? "" : " ") + f.inputs[i] + "=" + std::to_string(v >> i & 1);
  return s;
}

} // namespace

std::vector<std::vector<StateLeakage>> simulateLeakage(const Subckt& cell, const std::string& process,
                                                       double temperature, const Shunts& shunts,
                                                       const std::vector<double>& vdds, SimContext& ctx,
                                                       double inputOffRail) {
  CellFunction f = recogniseFunction(cell);
  Params common;
  common["label"] = cell.name + " leakage";
  common["process"] = process;
  common["temp"] = formatDouble(temperature);
  common["sim_options"] = leakageSimOptions(shunts, 0);
  common["op_prelude"] = leakageOpPrelude(0);
  common["dut_subckt"] = toNgspiceSubckt(cell);
  common["dut_cell"] = cell.name;
  std::string params, sources;
  std::map<std::string, std::string> sig;
  for (const auto& in : f.inputs) {
    // Lower case: ngspice folds a deck's names, but not those typed to a running session.
    params += " v_" + toLower(in) + "=0";
    // Against the ground rail at -VDD (templates/leakage.sp).
    sources += fmt::format("V_{} in_{} 0 {{v_{}-vdd}}\n", in, in, toLower(in));
    sig[in] = "in_" + in;
  }
  sig[f.output] = "out";
  common["state_params"] = params;
  common["input_sources"] = sources;
  common["dut_pins"] = instancePins(cell, sig, "vpwr");
  Sweep sweep;
  sweep.templateName = "leakage";
  sweep.common = common;
  sweep.label = sanitizeName(cell.name + "__leakage__" + process);
  const unsigned nStates = 1u << f.inputs.size();
  for (double vdd : vdds)
    for (unsigned v = 0; v < nStates; ++v) {
      SimPoint p;
      p.id = fmt::format("VDD={:.4g} {}", vdd, stateName(f, v));
      std::string alters;
      for (size_t i = 0; i < f.inputs.size(); ++i)
        alters += fmt::format("alterparam v_{} = {}\n", toLower(f.inputs[i]),
                              formatDouble((v >> i & 1) ? vdd * (1 - inputOffRail) : vdd * inputOffRail, 10));
      p.params = {{"vdd", formatDouble(vdd, 10)}, {"state_alters", alters}};
      p.measures = {"ileak", "ignd", "vout"};
      sweep.points.push_back(p);
    }
  // A point without a value (its DC fallback stopped) is retried like an unbalanced one.
  auto results = runSweep(sweep, ctx);
  auto floorAt = [&](size_t i) { return shunts.dcFloor(std::stod(sweep.points[i].params.at("vdd"))); };
  // A static state draws its leakage from the supply: a supply current below minus the floor
  // is a false solution (hd buf_1 at ss -40 C, 1.44 V, A=1: -2.07e-8 A from both rails).
  auto balanced = [](const PointResult& r, double floor) {
    return r.ok && r.values.at("ileak") > -floor && isDcSolution(r.values.at("ileak"), r.values.at("ignd"), floor);
  };
  for (int step = 1; step <= kLeakageRetries; ++step) {
    Sweep retry = sweep;
    retry.common["sim_options"] = leakageSimOptions(shunts, step);
    retry.common["op_prelude"] = leakageOpPrelude(step);
    retry.label += "__retry" + std::to_string(step);
    retry.points.clear();
    std::vector<size_t> again;
    for (size_t i = 0; i < results.size(); ++i)
      if (!balanced(results[i], floorAt(i))) {
        again.push_back(i);
        retry.points.push_back(sweep.points[i]);
      }
    if (again.empty()) break;
    auto second = runSweep(retry, ctx);
    // A retry that gives no value (the transient operating point can stop with "timestep too
    // small": hd o21ai_2 extracted at -40 C, 0.2 V) leaves the point to the next step, and to
    // error 287 after the last, which names the point and its deck.
    for (size_t j = 0; j < again.size(); ++j)
      if (second[j].ok && balanced(second[j], floorAt(again[j]))) results[again[j]] = second[j];
  }
  std::vector<std::vector<StateLeakage>> out(vdds.size());
  for (size_t k = 0; k < vdds.size(); ++k)
    for (unsigned v = 0; v < nStates; ++v) {
      const PointResult& r = results[k * nStates + v];
      if (!r.ok)
        fail(287, "{} at {}: no DC solution ({}), also at the loosest retry ({}); deck {}", cell.name,
             sweep.points[k * nStates + v].id, r.problem,
             leakageSimOptions(shunts, kLeakageRetries) + ", " + leakageOpPrelude(kLeakageRetries), r.deck);
      const auto& m = r.values;
      double supply = m.at("ileak"), ground = m.at("ignd");
      if (!(supply > -shunts.dcFloor(vdds[k])) || !isDcSolution(supply, ground, shunts.dcFloor(vdds[k])))
        fail(287, "{} at {}: not a DC solution (the supply gives {:.4g} A, the ground takes {:.4g} A), also at the "
                  "loosest retry ({}); deck {}", cell.name, sweep.points[k * nStates + v].id, supply, ground,
             leakageSimOptions(shunts, kLeakageRetries) + ", " + leakageOpPrelude(kLeakageRetries), r.deck);
      out[k].push_back({stateName(f, v), supply, m.at("vout")});
    }
  releaseDecks(results, ctx);
  return out;
}

std::vector<EnergyPoint> simulateEnergy(const EnergyBench& b, const std::vector<double>& vdds, SimContext& ctx) {
  if (!b.dut || !b.driver) fail(282, "internal: energy bench without DUT or driver");
  if (b.arc.isThreeState()) fail(283, "{}: the energy bench needs a combinational arc", b.dut->name);
  CellFunction fDut = recogniseFunction(*b.dut);
  CellFunction fDrv = recogniseFunction(*b.driver);
  if (fDrv.signature() != "10") fail(284, "driver {} is not an inverter", b.driver->name);

  bool dutInverts = b.arc.timingSense == "negative_unate";
  // The output must go low-high-low: the DUT input starts at the level that holds it low.
  // The driver inverts: in0 starts at the opposite of the DUT input's start.
  int dutInStart = dutInverts ? 1 : 0;
  int in0Start = 1 - dutInStart;

  Params common;
  common["label"] = b.dut->name + " energy " + b.process;
  common["load_kind"] = b.load == "fo4" ? "fan-out of 4 copies of the cell" : "20 fF";
  common["process"] = b.process;
  common["temp"] = formatDouble(b.temperature);
  common["sim_options"] = energySimOptions(b.shunts, 0);   // the header's; each point sets its own
  common["dc_options"] = leakageSimOptions(b.shunts, 0);
  common["driver_subckt"] = b.driver->name == b.dut->name ? "" : toNgspiceSubckt(*b.driver);
  common["dut_subckt"] = toNgspiceSubckt(*b.dut);
  common["in0_v0"] = in0Start ? "{vdd}" : "0";
  common["in0_v1"] = in0Start ? "0" : "{vdd}";
  std::map<std::string, std::string> drvSig = {{fDrv.inputs[0], "in0"}, {fDrv.output, "dut_in"}};
  common["driver_pins"] = instancePins(*b.driver, drvSig, "vdrv");
  common["driver_cell"] = b.driver->name;
  common["side_sources"] = sideSources(b.arc, "vdd");
  common["dut_pins"] = instancePins(*b.dut, dutSignals(b.arc, "dut_in", "out"), "vdut");
  common["dut_cell"] = b.dut->name;
  common["load_instances"] = loadInstances(b);
  // Output rises when the DUT input rises (positive) or falls (negative).
  common["dut_in_edge_for_out_rise"] = dutInverts ? "fall" : "rise";
  common["dut_in_edge_for_out_fall"] = dutInverts ? "rise" : "fall";

  // Leakage of every static state, and the switched capacitance by AC probe.
  auto leak = simulateLeakage(*b.dut, b.process, b.temperature, b.shunts, vdds, ctx);

  Params capCommon = common;
  capCommon["label"] = b.dut->name + " switched capacitance";
  Sweep capSweep;
  capSweep.templateName = "output_cap";
  capSweep.common = capCommon;
  capSweep.label = sanitizeName(b.dut->name + "__cout__" + b.process);
  for (double vdd : vdds)
    for (int outHigh = 0; outHigh < 2; ++outHigh) {
      int vin = dutInverts ? 1 - outHigh : outHigh;
      SimPoint p;
      p.id = fmt::format("VDD={:.4g} out={}", vdd, outHigh);
      p.params = {{"vdd", formatDouble(vdd, 10)}, {"vin", vin ? formatDouble(vdd, 10) : "0"},
                  {"vout", outHigh ? formatDouble(vdd, 10) : "0"}, {"freq", "1e6"}};
      p.measures = {"cout"};
      capSweep.points.push_back(p);
    }
  auto capResults = runSweep(capSweep, ctx);
  requireAll(capSweep, capResults);
  releaseDecks(capResults, ctx);

  // The state (index into the leakage table) the cycle rests in for a DUT input level.
  auto stateOf = [&](int dutIn) {
    unsigned v = 0;
    for (size_t i = 0; i < fDut.inputs.size(); ++i) {
      const std::string& pin = fDut.inputs[i];
      int bit = pin == b.arc.relatedPin ? dutIn : b.arc.sideInputs.at(pin);
      v |= static_cast<unsigned>(bit) << i;
    }
    return v;
  };
  const unsigned restLow = stateOf(dutInStart), restHigh = stateOf(1 - dutInStart);

  std::vector<EnergyPoint> out(vdds.size());
  std::vector<double> hold(vdds.size()), ramp(vdds.size());
  std::vector<size_t> pending;
  for (size_t k = 0; k < vdds.size(); ++k) {
    EnergyPoint& e = out[k];
    e.vdd = vdds[k];
    e.states = leak[k];
    double sum = 0;
    for (const auto& s : leak[k]) sum += s.current;
    e.leakagePower = vdds[k] * sum / static_cast<double>(leak[k].size());
    e.switchedCapacitance = 0.5 * (capResults[2 * k].values.at("cout") + capResults[2 * k + 1].values.at("cout"));
    // A logic level: the resting output within 10 % of each rail, else the cell does not switch.
    double vLow = leak[k][restLow].outputLevel, vHigh = leak[k][restHigh].outputLevel;
    if (vLow > 0.1 * vdds[k] || vHigh < 0.9 * vdds[k]) {
      e.switches = false;
      e.whyNot = fmt::format("no logic levels: the output rests at {:.4g} V and {:.4g} V (DC)", vLow, vHigh);
      continue;
    }
    ramp[k] = delayEstimate(vdds[k]);
    hold[k] = 40 * ramp[k];
    pending.push_back(k);
  }

  const int maxRounds = 6;
  for (int round = 0; round < maxRounds && !pending.empty(); ++round) {
    Sweep sweep;
    sweep.templateName = "mep_cycle";
    sweep.common = common;
    sweep.label = sanitizeName(b.dut->name + "__energy__" + b.process);
    for (size_t k : pending) {
      double h = hold[k], tramp = ramp[k];
      double t1 = tramp;
      double tMid = t1 + tramp + h;
      double tEnd = tMid + tramp + h;
      SimPoint p;
      p.id = fmt::format("VDD={:.4g} ramp={:.3g} hold={:.3g}", vdds[k], tramp, h);
      p.params = {{"vdd", formatDouble(vdds[k], 10)}, {"tramp", formatDouble(tramp, 10)},
                  {"t1", formatDouble(t1, 10)}, {"thold", formatDouble(h, 10)},
                  {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tEnd, 10)},
                  {"tmax", formatDouble(std::min(h / 100, tramp), 6)},
                  {"t_start", formatDouble(t1, 10)}, {"t_mid", formatDouble(tMid, 10)},
                  {"t_end", formatDouble(tEnd * (1 - 1e-6), 10)},
                  {"v_half", formatDouble(vdds[k] / 2, 10)}, {"sim_options", energySimOptions(b.shunts, vdds[k])}};
      p.measures = {"q_first", "q_second", "v_start", "v_mid", "v_end", "v_dc_0", "v_dc_1"};
      sweep.points.push_back(p);
    }
    auto results = runSweep(sweep, ctx);
    std::vector<size_t> again;
    for (size_t j = 0; j < pending.size(); ++j) {
      size_t k = pending[j];
      const PointResult& r = results[j];
      EnergyPoint& e = out[k];
      if (!r.ok)
        fail(285, "{} energy at VDD={} V ({}): {}; deck {}", b.dut->name, vdds[k], sweep.points[j].id,
             r.problem, r.deck);
      const Measures& m = r.values;
      double vdd = vdds[k], tol = b.settleTolerance * vdd;
      // Settled: within 1 % of VDD of the bench's own DC level in the state it rests in. Not
      // the cell's level with a rail on its input: the driver leaves some of its supply there
      // (hd inv_1 with stress at 0.10 V: 9.7 mV, moving the DUT's high level 1.2 mV, more
      // than the 1 mV tolerance, so no hold was ever long enough).
      double vLow = m.at(in0Start ? "v_dc_1" : "v_dc_0"), vHigh = m.at(in0Start ? "v_dc_0" : "v_dc_1");
      bool settled = std::abs(m.at("v_start") - vLow) <= tol && std::abs(m.at("v_mid") - vHigh) <= tol &&
                     std::abs(m.at("v_end") - vLow) <= tol;
      bool measured = m.count("delay_rise") && m.count("delay_fall");
      if (!settled || !measured) {
        if (round + 1 == maxRounds) {
          fail(286, "{} at VDD={} V: the output did not settle after a hold of {:.3g} s ({:.4g} V / {:.4g} V, "
                    "DC levels {:.4g} / {:.4g} V); point {}, deck {}", b.dut->name, vdd, hold[k], m.at("v_mid"),
               m.at("v_end"), vHigh, vLow, sweep.points[j].id, r.deck);
        }
        hold[k] *= 8;
        again.push_back(k);
        continue;
      }
      double d = 0.5 * (m.at("delay_rise") + m.at("delay_fall"));
      // Self-consistent drive: the driver's input ramp about one gate delay, the hold
      // at least 20 delays. Otherwise run the point again with both set from d.
      if (d > 0 && (ramp[k] > 3 * d || ramp[k] < d / 3 || hold[k] < 20 * d) && round + 1 < maxRounds) {
        ramp[k] = d;
        hold[k] = std::max(hold[k], 40 * d);
        again.push_back(k);
        continue;
      }
      const auto& pp = sweep.points[j].params;
      double t1 = std::stod(pp.at("t_start")), tMid = std::stod(pp.at("t_mid")), tEnd = std::stod(pp.at("t_end"));
      // i(Vdut) < 0 while the source delivers charge. Each half rests, after its edge, in
      // one static state: its leakage over the half is removed, so Edyn is switching alone.
      e.chargeFirstHalf = -m.at("q_first") - leak[k][restHigh].current * (tMid - t1);
      e.chargeSecondHalf = -m.at("q_second") - leak[k][restLow].current * (tEnd - tMid);
      double charge = e.chargeFirstHalf + e.chargeSecondHalf;
      e.window = tEnd - t1;
      e.driverRamp = ramp[k];
      e.switches = true;
      e.delayRise = m.at("delay_rise");
      e.delayFall = m.at("delay_fall");
      e.delay = d;
      e.edyn = vdd * charge;
      e.cycle = b.fixedCycle > 0 ? b.fixedCycle : b.depth * e.delay;
      e.estat = e.leakagePower * e.cycle;
      e.etot = e.estat + b.activity * e.edyn;
    }
    releaseDecks(results, ctx);
    pending = std::move(again);
  }
  return out;
}

} // namespace obleff

namespace obleff {

bool isDcSolution(double supplyCurrent, double groundCurrent, double floor) {
  return std::abs(supplyCurrent - groundCurrent) <=
         kDcCurrentBalance * std::max(std::abs(supplyCurrent), std::abs(groundCurrent)) + floor;
}

double worstOffRail(const CellFunction& f, const std::vector<StateLeakage>& states, double vdd) {
  double worst = 0;
  for (unsigned v = 0; v < states.size(); ++v) {
    Logic want = f.eval(v);
    if (want != Logic::Zero && want != Logic::One) continue;
    worst = std::max(worst, offRail(states[v].outputLevel, want == Logic::One ? vdd : 0.0, vdd));
  }
  return worst;
}

std::optional<double> logicLevelFloor(const Subckt& cell, const std::string& process, double temperature,
                                      const Shunts& shunts, const std::vector<double>& vdds, SimContext& ctx) {
  CellFunction f = recogniseFunction(cell);
  // Inputs at the edge of a logic level, not at the rails: a cell's inputs are other cells'
  // outputs, so levels hold along a chain only if a level at its limit gives one back (a static
  // noise margin at the 10 % levels). It raises the floors a little: hd inv_1 0.10 -> 0.12 V,
  // a21oi_1 0.16 -> 0.18 V (with stress); hdll nor2_1 without stress 0.22 -> 0.26 V.
  auto leak = simulateLeakage(cell, process, temperature, shunts, vdds, ctx, kLogicLevelFraction);
  std::optional<double> floor;
  for (size_t k = vdds.size(); k-- > 0;) {
    if (worstOffRail(f, leak[k], vdds[k]) > kLogicLevelFraction) break;
    floor = vdds[k];
  }
  return floor;
}

} // namespace obleff
