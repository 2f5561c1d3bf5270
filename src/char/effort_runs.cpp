#include "char/effort_runs.hpp"
#include "kit/function.hpp"
#include "liberty/reader.hpp"
#include "sim/pool.hpp"
#include "kit/twins.hpp"
#include "util/error.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <set>

namespace obleff {

namespace {

const TimingGroup& firstCombinational(const LibertyCell& c) {
  for (const auto& p : c.pins)
    for (const auto& t : p.timing)
      if (t.timingType == "combinational" && t.riseTransition && t.fallTransition) return t;
  fail(610, "{}: the Liberty has no combinational timing group with transition tables", c.name);
}

double inputCapacitance(const LibertyCell& c, const std::string& pin) {
  const LibertyPin* p = findPin(c, pin);
  if (!p || !p->capacitance) fail(611, "{}: pin {} has no capacitance in the Liberty", c.name, pin);
  return *p->capacitance;
}

void fill(EffortCurve& e, const std::vector<ArcSample>& pts, const std::vector<ArcValues>& v) {
  double q = 0;
  for (size_t i = 0; i < pts.size(); ++i) {
    e.slew.push_back(pts[i].slew);
    e.load.push_back(pts[i].load);
    e.delayRise.push_back(v[i].cellRise);
    e.delayFall.push_back(v[i].cellFall);
    q += 0.5 * (v[i].riseCapacitance + v[i].fallCapacitance);
  }
  e.cinMeasured = q / pts.size();
}

} // namespace

std::vector<ChainSlew> chainSlews(const Subckt& inverter, const LibertyCell& invLib, const Corner& corner,
                                  const std::vector<double>& h, SimContext& ctx, EffortCurve* curve) {
  const TimingGroup& t = firstCombinational(invLib);
  double cinv = inputCapacitance(invLib, t.relatedPin);
  // The Liberty's own fixed point as a start: a few direct iterations then suffice.
  std::vector<double> start(h.size());
  for (size_t i = 0; i < h.size(); ++i) {
    double s = t.riseTransition->lookup(t.riseTransition->index1.front(), h[i] * cinv);
    for (int k = 0; k < 30; ++k)
      s = 0.5 * (t.riseTransition->lookup(s, h[i] * cinv) + t.fallTransition->lookup(s, h[i] * cinv));
    if (!(s > 0)) fail(612, "{}: no positive slew from the Liberty tables at h={}", inverter.name, h[i]);
    start[i] = s;
  }
  return chainSlewsFrom(inverter, cinv, start, corner, h, ctx, curve);
}

std::vector<ChainSlew> chainSlewsFrom(const Subckt& inverter, double cinv, const std::vector<double>& start,
                                      const Corner& corner, const std::vector<double>& h, SimContext& ctx,
                                      EffortCurve* curve) {
  auto arcs = enumerateArcs(recogniseFunction(inverter));
  ArcSimSetup setup;
  setup.cell = &inverter;
  setup.arc = arcs.at(0);
  setup.corner = corner;
  std::vector<ChainSlew> out(h.size());
  std::vector<ArcSample> pts(h.size());
  for (size_t i = 0; i < h.size(); ++i) {
    out[i].h = h[i];
    pts[i] = {start.at(i), h[i] * cinv};
  }
  std::vector<ArcValues> v;
  // The output slew moves by a fraction of the input slew's change (~0.2-0.3 per run):
  // from a start within 2x, 8 runs reach 1 %.
  const int maxIterations = 8;
  for (int it = 1;; ++it) {
    v = simulateArc(setup, pts, ctx);
    learnHints(setup, pts, v);
    bool settled = true;
    std::vector<double> next(h.size());
    for (size_t i = 0; i < h.size(); ++i) {
      next[i] = 0.5 * (v[i].riseTransition + v[i].fallTransition);
      settled = settled && std::abs(next[i] / pts[i].slew - 1) <= 0.01;
      out[i].iterations = it;
    }
    if (settled) break;
    if (it == maxIterations)
      fail(613, "{} at {}: the chain slew does not settle after {} direct runs (it moves by > 1 %)",
           inverter.name, corner.name(), maxIterations);
    for (size_t i = 0; i < h.size(); ++i) pts[i].slew = next[i];
  }
  // The slews the delays were measured at (the last run's inputs).
  for (size_t i = 0; i < h.size(); ++i) out[i].slew = pts[i].slew;
  if (curve) {
    curve->cell = inverter.name;
    curve->arc = setup.arc.name();
    curve->relatedPin = setup.arc.relatedPin;
    curve->cin = cinv;
    curve->h = h;
    fill(*curve, pts, v);
  }
  return out;
}

EffortCurve measureEffortCurve(const Subckt& cell, const TimingArc& arc, double cin, const Corner& corner,
                               const std::vector<ChainSlew>& slews, const std::vector<bool>& heldOut,
                               SimContext& ctx) {
  if (arc.isThreeState()) fail(614, "internal: {} {} is a three-state arc: no logical effort", cell.name, arc.name());
  ArcSimSetup setup;
  setup.cell = &cell;
  setup.arc = arc;
  setup.corner = corner;
  std::vector<ArcSample> pts;
  EffortCurve e;
  e.cell = cell.name;
  e.arc = arc.name();
  e.relatedPin = arc.relatedPin;
  e.cin = cin;
  e.heldOut = heldOut;
  for (const auto& s : slews) {
    e.h.push_back(s.h);
    pts.push_back({s.slew, s.h * cin});
  }
  fill(e, pts, simulateArc(setup, pts, ctx));
  return e;
}

} // namespace obleff

namespace obleff {

namespace {

struct Split { std::vector<double> h, d; };
Split pick(const EffortCurve& e, const std::vector<double>& d, bool heldOut) {
  Split s;
  for (size_t i = 0; i < e.h.size(); ++i)
    if (e.heldOut[i] == heldOut) { s.h.push_back(e.h[i]); s.d.push_back(d[i]); }
  return s;
}

std::vector<double> averageDelay(const EffortCurve& e) {
  std::vector<double> d(e.h.size());
  for (size_t i = 0; i < d.size(); ++i) d[i] = 0.5 * (e.delayRise[i] + e.delayFall[i]);
  return d;
}

EffortTerms fitEdge(const EffortCurve& e, const std::vector<double>& d, double tau) {
  Split train = pick(e, d, false), held = pick(e, d, true);
  EffortTerms t = effortTerms(fitLine(train.h, train.d), tau);
  t.heldOutWorst = playbackError(t, held.h, held.d);
  return t;
}

} // namespace

LibraryEffort measureLibraryEffort(const EffortRequest& r, SimContext& ctx) {
  const CellLibrary& L = *r.library;
  const CellNetlist& nl = libraryNetlist(L);
  std::string invName = L.fullCellName("inv_1");
  const LibertyCell* invLib = findCell(*r.liberty, invName);
  if (!invLib) fail(615, "{} is not in the characterised Liberty {}: logical effort needs the library's own inverter",
                    invName, r.liberty->name);
  const Subckt& inv = nl.cell(invName);

  // Every arc, with its Cin (from the Liberty) and its h sets.
  struct Job { const Subckt* cell; TimingArc arc; double cin; std::vector<double> h; std::vector<bool> heldOut; };
  std::vector<Job> jobs;
  std::vector<std::string> cells = {invName};
  for (const auto& c : r.cells) if (c != invName) cells.push_back(c);
  std::set<double> allH;
  for (const auto& name : cells) {
    const LibertyCell* lc = findCell(*r.liberty, name);
    if (!lc) fail(616, "{} is not in the characterised Liberty {}: characterise it with `obleff char` first", name,
                  r.liberty->name);
    const Subckt& sc = nl.cell(name);
    for (const auto& arc : enumerateArcs(recogniseFunction(sc))) {
      if (arc.isThreeState()) continue;   // enable/disable: no logical effort
      const LibertyPin* p = findPin(*lc, arc.relatedPin);
      if (!p || !p->capacitance) fail(611, "{}: pin {} has no capacitance in {}", name, arc.relatedPin, r.liberty->name);
      double cin = *p->capacitance;
      Job j{&sc, arc, cin, {}, {}};
      for (double h : r.trainingH) { j.h.push_back(h); j.heldOut.push_back(false); }
      j.h.push_back(r.refLoad / cin);
      j.heldOut.push_back(false);
      for (double h : r.heldOutH) { j.h.push_back(h); j.heldOut.push_back(true); }
      for (double h : j.h) allH.insert(h);
      jobs.push_back(j);
    }
  }
  LibraryEffort out;
  out.library = L.name;
  out.corner = r.corner;
  std::vector<double> hs(allH.begin(), allH.end());
  logInfo(fmt::format("effort: {} chain slews at {} fan-outs", L.name, hs.size()));
  out.slews = chainSlews(inv, *invLib, r.corner, hs, ctx, nullptr);
  auto slewsFor = [&](const std::vector<double>& h) {
    std::vector<ChainSlew> s;
    for (double x : h) s.push_back(out.slews[std::find(hs.begin(), hs.end(), x) - hs.begin()]);
    return s;
  };
  // Arcs side by side: each gets an equal share of the jobs.
  std::vector<EffortCurve> curves(jobs.size());
  int arcThreads = std::max(1, std::min<int>(static_cast<int>(jobs.size()), ctx.jobs));
  std::vector<std::function<void()>> tasks;
  for (size_t k = 0; k < jobs.size(); ++k)
    tasks.push_back([&, k] {
      SimContext local = ctx;
      local.jobs = std::max(1, ctx.jobs / arcThreads);
      curves[k] = measureEffortCurve(*jobs[k].cell, jobs[k].arc, jobs[k].cin, r.corner, slewsFor(jobs[k].h),
                                     jobs[k].heldOut, local);
    });
  runPool(std::move(tasks), arcThreads, L.name + " effort");
  // tau and p_inv from inv_1's average edge: d = tau h + tau p_inv.
  const EffortCurve& ic = curves.at(0);
  LineFit invLine = fitLine(pick(ic, averageDelay(ic), false).h, pick(ic, averageDelay(ic), false).d);
  out.tau = invLine.slope;
  out.pInverter = invLine.intercept / invLine.slope;
  auto at4 = std::find(ic.h.begin(), ic.h.end(), 4.0);
  out.fo4 = at4 == ic.h.end() ? 0 : averageDelay(ic)[at4 - ic.h.begin()];
  double invRiseSlope = fitLine(pick(ic, ic.delayRise, false).h, pick(ic, ic.delayRise, false).d).slope;
  double invFallSlope = fitLine(pick(ic, ic.delayFall, false).h, pick(ic, ic.delayFall, false).d).slope;
  for (size_t k = 0; k < jobs.size(); ++k) {
    EffortArcResult a;
    a.curve = curves[k];
    a.rise = fitEdge(a.curve, a.curve.delayRise, out.tau);
    a.fall = fitEdge(a.curve, a.curve.delayFall, out.tau);
    a.average = fitEdge(a.curve, averageDelay(a.curve), out.tau);
    a.gRiseVsInverter = a.rise.g * out.tau / invRiseSlope;
    a.gFallVsInverter = a.fall.g * out.tau / invFallSlope;
    a.theory = theoreticalEffort(*jobs[k].cell, jobs[k].arc, inv);
    if (a.theory)
      a.gAverageTheory = (a.theory->rise * invRiseSlope + a.theory->fall * invFallSlope) / (invRiseSlope + invFallSlope);
    out.arcs.push_back(a);
  }
  std::map<std::pair<std::string, std::string>, std::vector<const EffortCurve*>> byPin;
  for (const auto& a : out.arcs) byPin[{a.curve.cell, a.curve.relatedPin}].push_back(&a.curve);
  for (const auto& [key, curves] : byPin) {
    PinCapacitanceCheck c;
    c.cell = key.first;
    c.pin = key.second;
    c.liberty = curves.front()->cin;
    double lo = INFINITY, hi = 0, sum = 0;
    for (const auto* e : curves) { lo = std::min(lo, e->cinMeasured); hi = std::max(hi, e->cinMeasured); sum += e->cinMeasured; }
    c.measuredMean = sum / curves.size();
    c.stateHalfSpread = 0.5 * (hi - lo);
    c.error = std::max(0.0, std::abs(c.liberty - c.measuredMean) - c.stateHalfSpread) / c.measuredMean;
    out.pins.push_back(c);
  }
  return out;
}

} // namespace obleff
