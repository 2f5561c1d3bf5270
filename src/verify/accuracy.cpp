#include "verify/accuracy.hpp"
#include "char/arcs.hpp"
#include "char/grid.hpp"
#include "char/input_power.hpp"
#include "kit/function.hpp"
#include "liberty/boolean.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "verify/reference_arc.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <tuple>
#include <set>

namespace obleff {

std::map<std::string, ErrorSummary> summarize(const std::vector<ErrorSample>& samples) {
  std::map<std::string, std::vector<const ErrorSample*>> byKind;
  for (const auto& s : samples) { byKind[s.kind].push_back(&s); byKind["all"].push_back(&s); }
  std::map<std::string, ErrorSummary> out;
  for (auto& [k, v] : byKind) {
    std::sort(v.begin(), v.end(), [](const ErrorSample* a, const ErrorSample* b) { return a->error < b->error; });
    ErrorSummary s;
    s.count = v.size();
    s.median = v.size() % 2 ? v[v.size() / 2]->error : 0.5 * (v[v.size() / 2 - 1]->error + v[v.size() / 2]->error);
    s.p95 = v[std::min(v.size() - 1, static_cast<size_t>(std::ceil(0.95 * v.size())) - 1)]->error;
    s.worst = v.back()->error;
    s.worstSample = v.back();
    out[k] = s;
  }
  return out;
}

std::string textHistogram(const std::vector<ErrorSample>& samples, const std::vector<double>& edges) {
  std::set<std::string> kinds;
  for (const auto& s : samples) kinds.insert(s.kind);
  std::string out = fmt::format("{:>14}", "error %");
  for (const auto& k : kinds) out += fmt::format(" {:>17}", k);
  out += "\n";
  for (size_t b = 0; b <= edges.size(); ++b) {
    double lo = b == 0 ? 0 : edges[b - 1], hi = b < edges.size() ? edges[b] : INFINITY;
    std::string label = b < edges.size() ? fmt::format("{:g}-{:g}", lo, hi) : fmt::format(">{:g}", lo);
    out += fmt::format("{:>14}", label);
    for (const auto& k : kinds) {
      size_t n = 0;
      for (const auto& s : samples)
        if (s.kind == k && 100 * s.error >= lo && 100 * s.error < hi) ++n;
      out += fmt::format(" {:>17}", n);
    }
    out += "\n";
  }
  return out;
}

namespace {

const TimingGroup* groupFor(const LibertyPin& out, const TimingArc& arc, const std::string& type) {
  for (const auto& t : out.timing)
    if (t.relatedPin == arc.relatedPin && t.timingType == type && t.when == arc.when) return &t;
  return nullptr;
}

const PowerGroup* powerGroupFor(const LibertyPin& out, const TimingArc& arc) {
  for (const auto& g : out.internalPower)
    if (g.relatedPin == arc.relatedPin && g.when == arc.sensitisingWhen) return &g;
  return nullptr;
}

double logUniform(std::mt19937& rng, double lo, double hi) {
  std::uniform_real_distribution<double> u(std::log(lo), std::log(hi));
  return std::exp(u(rng));
}

} // namespace

double offIndex(std::mt19937& rng, const std::vector<double>& axis, bool linear) {
  if (axis.size() < 2) fail(486, "an index axis of {} point(s) has no point off its index", axis.size());
  for (int k = 0; k < 100; ++k) {
    double x = logUniform(rng, axis.front(), axis.back());
    if (linear) {   // the same interval, a position uniform in the index value
      size_t i = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
      i = std::min(std::max<size_t>(i, 1), axis.size() - 1);
      std::uniform_real_distribution<double> u(axis[i - 1], axis[i]);
      x = u(rng);
    }
    bool near = false;
    for (double a : axis) near = near || std::abs(x / a - 1) < 0.01;
    if (!near) return x;
  }
  fail(486, "no point off the index found in 100 draws on an axis of {} points ({}..{}): its intervals are "
            "narrower than 2 %", axis.size(), axis.front(), axis.back());
}

namespace {

} // namespace

namespace {
std::vector<ErrorSample> gridCheck(const LibertyCell& written, const Subckt& cell, const ReferenceCell& reference,
                                   const Corner& corner, int pointsPerArc, unsigned seed, SimContext& ctx,
                                   bool onIndex) {
  if (reference.cellName != written.name)
    fail(485, "{}: the reference cell is {} ({}): the check compares a cell with its own reference", written.name,
         reference.cellName, reference.cdlPath);
  // The reference side: the cell's transistors from the kit's CDL by the check's own reader.
  const ReferenceCircuit refCircuit = readReferenceCircuit(reference);
  CellFunction fn = recogniseFunction(cell);
  const LibertyPin* out = findPin(written, fn.output);
  if (!out) fail(460, "{}: the written cell has no pin {}", written.name, fn.output);
  std::mt19937 rng(seed);
  std::vector<ErrorSample> samples;
  std::map<std::string, std::vector<double>> pinCharge;
  for (const auto& arc : enumerateArcs(fn)) {
    if (arc.timingType == "three_state_disable") continue;
    const TimingGroup* g = groupFor(*out, arc, arc.timingType);
    if (!g || !g->cellRise) fail(461, "{}: no written timing group for arc {}", written.name, arc.name());
    const TimingGroup* dis = arc.isThreeState() ? groupFor(*out, arc, "three_state_disable") : nullptr;
    std::vector<ArcSample> pts;
    const auto& i1 = g->cellRise->index1;
    const auto& i2 = g->cellRise->index2;
    for (int k = 0; k < pointsPerArc; ++k) {
      if (onIndex) pts.push_back({i1[rng() % i1.size()], i2[rng() % i2.size()]});
      else pts.push_back({offIndex(rng, i1, k % 2 == 1), offIndex(rng, i2, k % 2 == 1)});
    }
    ArcSimSetup setup;
    setup.cell = &cell;
    setup.arc = arc;
    setup.corner = corner;
    // Char's own bench: power and leakage of combinational arcs, everything of three-state ones.
    auto direct = arc.isThreeState() ? simulateThreeStateArc(setup, pts, ctx) : simulateArc(setup, pts, ctx);
    // The reference bench: timing and pin charge of combinational arcs.
    if (!arc.isThreeState()) {
      std::vector<ReferencePoint> refPoints;
      for (const auto& p : pts) refPoints.push_back({p.slew, p.load});
      auto ref = simulateReferenceArc(refCircuit, {arc.relatedPin, arc.pin, arc.sideInputs, arc.name()}, corner,
                                      refPoints, ctx);
      for (size_t k = 0; k < pts.size(); ++k) {
        direct[k].cellRise = ref[k].cellRise;
        direct[k].cellFall = ref[k].cellFall;
        direct[k].riseTransition = ref[k].riseTransition;
        direct[k].fallTransition = ref[k].fallTransition;
        direct[k].riseCapacitance = ref[k].riseCapacitance;
        direct[k].fallCapacitance = ref[k].fallCapacitance;
      }
    }
    // STA reads the sense to pick the table of an input edge: input rise -> cell_rise for a
    // positive-unate arc, cell_fall for a negative one. A written sense that differs from the
    // cell's own is compared as STA would use it: the direct output edge against the table
    // that sense selects (so a wrong sense shows as a value on its own arc).
    bool senseFlipped = !arc.isThreeState() && g->timingSense != arc.timingSense;
    for (size_t k = 0; k < pts.size(); ++k) {
      ArcValues d = direct[k];
      if (senseFlipped) {
        std::swap(d.cellRise, d.cellFall);
        std::swap(d.riseTransition, d.fallTransition);
      }
      const TableModel* tables[6] = {g->cellRise ? &*g->cellRise : nullptr, g->cellFall ? &*g->cellFall : nullptr,
                                     g->riseTransition ? &*g->riseTransition : nullptr,
                                     g->fallTransition ? &*g->fallTransition : nullptr,
                                     dis && dis->cellRise ? &*dis->cellRise : nullptr,
                                     dis && dis->cellFall ? &*dis->cellFall : nullptr};
      for (int kind = 0; kind < kTableKinds; ++kind) {
        if (!tables[kind]) continue;
        ErrorSample s;
        s.cell = written.name;
        s.arc = arc.name();
        s.kind = tableKindName(kind);
        s.slew = pts[k].slew;
        s.load = pts[k].load;
        s.table = tables[kind]->lookup(pts[k].slew, pts[k].load);
        s.reference = tableValue(d, kind);
        s.error = timingError(s.table, s.reference, s.slew);
        samples.push_back(s);
      }
      if (!arc.isThreeState()) pinCharge[arc.relatedPin].push_back(0.5 * (d.riseCapacitance + d.fallCapacitance));
      if (arc.isThreeState()) continue;
      // Internal energy against the written internal_power group of the arc: the error beyond
      // the energy's own precision, against energyErrorFloor (energies pass through zero).
      const PowerGroup* pg = powerGroupFor(*out, arc);
      if (!pg || !pg->risePower || !pg->fallPower)
        fail(462, "{}: no written internal_power group for arc {}", written.name, arc.name());
      for (auto [kind, table, value, leak] :
           {std::make_tuple("rise_power", &*pg->risePower, direct[k].risePower, direct[k].riseWindowLeakage),
            std::make_tuple("fall_power", &*pg->fallPower, direct[k].fallPower, direct[k].fallWindowLeakage)}) {
        double floor = energyErrorFloor(pts[k].load, corner.vdd);
        ErrorSample s;
        s.cell = written.name;
        s.arc = arc.name();
        s.kind = kind;
        s.slew = pts[k].slew;
        s.load = pts[k].load;
        s.table = table->lookup(pts[k].slew, pts[k].load);
        s.reference = value;
        s.error = energyError(s.table, s.reference, floor, leak);
        samples.push_back(s);
      }
      // Leakage of the arc's two static states, as each transient's own DC point drew it.
      for (int level = 0; level < 2; ++level) {
        std::string when;
        for (const auto& in : fn.inputs) {
          int v = in == arc.relatedPin ? level : arc.sideInputs.count(in) ? arc.sideInputs.at(in) : -1;
          if (v < 0) { when.clear(); break; }
          when += (when.empty() ? "" : "&") + std::string(v ? "" : "!") + in;
        }
        const LeakageState* ls = nullptr;
        for (const auto& l : written.leakage) if (l.when == when) ls = &l;
        if (!ls) fail(463, "{}: no written leakage_power for state {} (arc {})", written.name, when, arc.name());
        ErrorSample s;
        s.cell = written.name;
        s.arc = when;
        s.kind = "leakage_power";
        s.table = ls->power;
        s.reference = corner.vdd * (level ? direct[k].leakageInputHigh : direct[k].leakageInputLow);
        s.error = std::abs(s.table - s.reference) / std::abs(s.reference);
        samples.push_back(s);
      }
    }
  }
  // Input pins' internal_power: each toggle that leaves the output put, at slews on (or off)
  // its own axis, against direct runs; the error against at least a tenth of the pin's own
  // C.VDD^2/2 (the energies pass through zero).
  for (const auto& toggle : enumerateInputToggles(fn)) {
    const LibertyPin* ip = findPin(written, toggle.pin);
    const PowerGroup* pg = nullptr;
    if (ip)
      for (const auto& g : ip->internalPower)
        if (g.when == toggle.when) pg = &g;
    if (!pg || !pg->risePower || !pg->fallPower)
      fail(464, "{}: no written internal_power on pin {} when {}", written.name, toggle.pin, toggle.when);
    const auto& axis = pg->risePower->index1;
    std::vector<double> slews;
    for (int k = 0; k < std::min(pointsPerArc, 2); ++k)
      slews.push_back(onIndex ? axis[rng() % axis.size()] : offIndex(rng, axis, k % 2 == 1));
    auto direct = simulateInputEnergy(cell, toggle, corner, slews, ctx);
    for (size_t k = 0; k < slews.size(); ++k) {
      double floor = energyErrorFloor(direct[k].pinCharge / corner.vdd, corner.vdd);
      for (auto [kind, table, value] : {std::make_tuple("input_rise_power", &*pg->risePower, direct[k].rise),
                                        std::make_tuple("input_fall_power", &*pg->fallPower, direct[k].fall)}) {
        ErrorSample s;
        s.cell = written.name;
        s.arc = toggle.pin + " when " + toggle.when;
        s.kind = kind;
        s.slew = slews[k];
        s.table = table->lookup(slews[k]);
        s.reference = value;
        s.error = energyError(s.table, s.reference, floor, direct[k].windowLeakage);
        samples.push_back(s);
      }
    }
  }
  // Pin capacitance against the charge of these direct runs, beyond the spread of the
  // points themselves (a pin's charge depends on the side inputs' state: hd xnor2_1 B
  // 3.26 / 3.45 fF at 1.8 V; the Liberty holds one value).
  for (const auto& [pin, q] : pinCharge) {
    const LibertyPin* p = findPin(written, pin);
    if (!p || !p->capacitance) continue;
    double lo = *std::min_element(q.begin(), q.end()), hi = *std::max_element(q.begin(), q.end());
    double mean = 0;
    for (double x : q) mean += x / q.size();
    ErrorSample s;
    s.cell = written.name;
    s.arc = pin;
    s.kind = "capacitance";
    s.table = *p->capacitance;
    s.reference = mean;
    s.error = std::max(0.0, std::abs(s.table - mean) - 0.5 * (hi - lo)) / mean;
    samples.push_back(s);
  }
  return samples;
}

} // namespace

std::vector<ErrorSample> offGridCheck(const LibertyCell& written, const Subckt& cell, const ReferenceCell& reference,
                                      const Corner& corner, int pointsPerArc, unsigned seed, SimContext& ctx) {
  return gridCheck(written, cell, reference, corner, pointsPerArc, seed, ctx, false);
}

std::vector<ErrorSample> onGridCheck(const LibertyCell& written, const Subckt& cell, const ReferenceCell& reference,
                                     const Corner& corner, int pointsPerArc, unsigned seed, SimContext& ctx) {
  return gridCheck(written, cell, reference, corner, pointsPerArc, seed, ctx, true);
}

namespace {
// Two timing groups' `when`s hold for the same inputs: compared as logic, not text (the kit's
// hdll writes `(!B)` where ours has `!B`); a group without `when` holds in every state, so it
// goes with any `when` of the other side.
bool sameWhen(const std::string& a, const std::string& b, const std::string& cell) {
  if (a.empty() || b.empty()) return true;
  std::vector<std::string> vars = booleanVariables(a, cell + " timing when");
  for (const auto& v : booleanVariables(b, cell + " timing when"))
    if (std::find(vars.begin(), vars.end(), v) == vars.end()) vars.push_back(v);
  return truthTable(a, vars, cell + " timing when") == truthTable(b, vars, cell + " timing when");
}

// Each shipped timing group with ours for the same pin, type and when (sameWhen). Nothing is
// skipped: an output pin, or a group of either side, without its counterpart is an error (757,
// 758), never a smaller sample.
template <typename F>
void forMatchingGroups(const LibertyCell& ours, const LibertyCell& shipped, F&& f) {
  for (const LibertyCell* side : {&shipped, &ours})
    for (const auto& p : side->pins) {
      if (p.direction == "input") continue;
      const LibertyCell& other = side == &ours ? shipped : ours;
      if (!findPin(other, p.name))
        fail(757, "{}: {} Liberty has output pin {} and {} has none: the two cells are not the same cell", ours.name,
             side == &ours ? "our" : "the shipped", p.name, side == &ours ? "the shipped one" : "ours");
    }
  std::vector<std::vector<bool>> oursUsed;
  for (const auto& op : ours.pins) oursUsed.emplace_back(op.timing.size(), false);
  for (const auto& sp : shipped.pins) {
    if (sp.direction == "input") continue;
    const LibertyPin* op = findPin(ours, sp.name);
    auto& used = oursUsed[op - ours.pins.data()];
    for (const auto& st : sp.timing) {
      bool any = false;
      for (size_t k = 0; k < op->timing.size(); ++k) {
        const TimingGroup& ot = op->timing[k];
        if (ot.relatedPin != st.relatedPin || ot.timingType != st.timingType) continue;
        if (!sameWhen(st.when, ot.when, ours.name)) continue;
        any = used[k] = true;
        f(sp, st, ot);
      }
      if (!any)
        fail(758, "{} pin {}: the shipped timing group (related_pin {}, {}{}) has none of ours with the same pin, "
                  "type and when: our Liberty lacks an arc the kit's has; rerun `obleff char` for the cell",
             ours.name, sp.name, st.relatedPin, st.timingType, st.when.empty() ? "" : ", when " + st.when);
    }
  }
  for (size_t p = 0; p < ours.pins.size(); ++p)
    for (size_t k = 0; k < ours.pins[p].timing.size(); ++k)
      if (!oursUsed[p][k]) {
        const TimingGroup& ot = ours.pins[p].timing[k];
        fail(758, "{} pin {}: our timing group (related_pin {}, {}{}) has no shipped group with the same pin, type "
                  "and when: the two Liberty files time different arcs", ours.name, ours.pins[p].name, ot.relatedPin,
             ot.timingType, ot.when.empty() ? "" : ", when " + ot.when);
      }
}
std::string arcLabel(const LibertyPin& sp, const TimingGroup& st, const TimingGroup& ot) {
  return st.relatedPin + "_to_" + sp.name + (ot.when.empty() ? "" : " when " + ot.when);
}
} // namespace

std::vector<ErrorSample> driveRatios(const LibertyCell& ours, const LibertyCell& shipped) {
  std::vector<ErrorSample> out;
  forMatchingGroups(ours, shipped, [&](const LibertyPin& sp, const TimingGroup& st, const TimingGroup& ot) {
    if (st.timingType != "combinational") return;
    for (auto [kind, s, o] : {std::make_tuple("pull_up", &st.cellRise, &ot.cellRise),
                              std::make_tuple("pull_down", &st.cellFall, &ot.cellFall)}) {
      if (!*s || !*o || (*s)->index2.size() < 4) continue;
      const TableModel& sh = **s;
      size_t i = sh.index1.size() / 2, a = 2, b = sh.index2.size() - 1;
      double dl = sh.index2[b] - sh.index2[a];
      ErrorSample e;
      e.cell = ours.name;
      e.arc = arcLabel(sp, st, ot);
      e.kind = kind;
      e.slew = sh.index1[i];
      e.table = ((*o)->lookup(e.slew, sh.index2[b]) - (*o)->lookup(e.slew, sh.index2[a])) / dl;
      e.reference = (sh.values[i][b] - sh.values[i][a]) / dl;
      e.error = e.table / e.reference - 1;
      out.push_back(e);
    }
  });
  return out;
}

std::vector<ErrorSample> compareWithShipped(const LibertyCell& ours, const LibertyCell& shipped, bool leakage) {
  std::vector<ErrorSample> samples;
  for (const auto& sp : shipped.pins) {
    if (sp.direction != "input") continue;
    const LibertyPin* op = findPin(ours, sp.name);
    if (!op)
      fail(757, "{}: the shipped Liberty has input pin {} and ours has none: the two cells are not the same cell",
           ours.name, sp.name);
    const std::pair<const std::optional<double>*, const std::optional<double>*> caps[] = {
        {&op->capacitance, &sp.capacitance}, {&op->riseCapacitance, &sp.riseCapacitance},
        {&op->fallCapacitance, &sp.fallCapacitance}};
    const char* names[] = {"capacitance", "rise_capacitance", "fall_capacitance"};
    for (int k = 0; k < 3; ++k) {
      if (caps[k].first->has_value() != caps[k].second->has_value())
        fail(759, "{} pin {}: {} has {} and {} has none: a figure on one side only cannot be compared", ours.name,
             sp.name, *caps[k].first ? "our Liberty" : "the shipped Liberty", names[k], *caps[k].first ? "the shipped" : "ours");
      if (*caps[k].first) {
        ErrorSample s;
        s.cell = ours.name;
        s.arc = sp.name;
        s.kind = names[k];
        s.table = **caps[k].first;
        s.reference = **caps[k].second;
        s.error = std::abs(s.table - s.reference) / std::abs(s.reference);
        samples.push_back(s);
      }
    }
  }
  for (const auto& op : ours.pins)
    if (op.direction == "input" && !findPin(shipped, op.name))
      fail(757, "{}: our Liberty has input pin {} and the shipped one has none: the two cells are not the same cell",
           ours.name, op.name);
  if (leakage) {
    auto l = compareLeakageWithShipped(ours, shipped);
    samples.insert(samples.end(), l.begin(), l.end());
  }
  forMatchingGroups(ours, shipped, [&](const LibertyPin& sp, const TimingGroup& st, const TimingGroup& ot) {
    std::string arc = arcLabel(sp, st, ot);
    const std::optional<TableModel>* ours4[4] = {&ot.cellRise, &ot.cellFall, &ot.riseTransition, &ot.fallTransition};
    const std::optional<TableModel>* ship4[4] = {&st.cellRise, &st.cellFall, &st.riseTransition, &st.fallTransition};
    for (int kind = 0; kind < 4; ++kind) {
      if (ours4[kind]->has_value() != ship4[kind]->has_value())
        fail(759, "{} {}: {} has a {} table and {} has none: a table on one side only cannot be compared", ours.name,
             arc, *ours4[kind] ? "our Liberty" : "the shipped Liberty", tableKindName(kind),
             *ours4[kind] ? "the shipped one" : "ours");
      if (!*ours4[kind]) continue;
      const TableModel& sh = **ship4[kind];
      for (size_t i = 0; i < sh.index1.size(); ++i)
        for (size_t j = 0; j < sh.index2.size(); ++j) {
          ErrorSample s;
          s.cell = ours.name;
          s.arc = arc;
          s.kind = std::string(st.timingType == "combinational" ? "" : st.timingType + ":") + tableKindName(kind);
          s.slew = sh.index1[i];
          s.load = sh.index2[j];
          s.table = (*ours4[kind])->lookup(s.slew, s.load);
          s.reference = sh.values[i][j];
          s.error = timingError(s.table, s.reference, s.slew);
          samples.push_back(s);
        }
    }
  });
  return samples;
}

std::vector<ErrorSample> compareLeakageWithShipped(const LibertyCell& ours, const LibertyCell& shipped) {
  // A side without any state says nothing to compare with: named apart from a single missing state.
  if (shipped.leakage.empty())
    fail(756, "{}: the shipped Liberty has no leakage_power state for the cell (its cell_leakage_power: {}): its "
              "leakage cannot be judged at this corner; leave the corner out of --shipped for this library",
         ours.name, shipped.cellLeakagePower ? fmt::format("{:g} W", *shipped.cellLeakagePower) : "none");
  if (ours.leakage.empty())
    fail(756, "{}: our Liberty has no leakage_power state for the cell: rerun `obleff char` for it (it writes one "
              "per static input state)", ours.name);
  // Every input either side names: a state is the set of their assignments it holds for.
  std::vector<std::string> vars;
  for (const LibertyCell* c : {&ours, &shipped})
    for (const auto& l : c->leakage)
      for (const auto& v : booleanVariables(l.when, c->name + " leakage_power when"))
        if (std::find(vars.begin(), vars.end(), v) == vars.end()) vars.push_back(v);
  std::sort(vars.begin(), vars.end());
  auto logicOf = [&](const LibertyCell& c, const char* side) {
    std::vector<std::vector<bool>> t;
    for (const auto& l : c.leakage) {
      t.push_back(truthTable(l.when, vars, c.name + " leakage_power when"));
      for (size_t k = 0; k + 1 < t.size(); ++k)
        if (t[k] == t.back())
          fail(753, "{} ({}): leakage_power states \"{}\" and \"{}\" hold for the same inputs: one value per state; "
                    "drop one", c.name, side, c.leakage[k].when, l.when);
    }
    return t;
  };
  const auto ourLogic = logicOf(ours, "ours"), shippedLogic = logicOf(shipped, "shipped");
  auto whens = [](const LibertyCell& c) {
    std::string w;
    for (const auto& l : c.leakage) w += (w.empty() ? "\"" : ", \"") + l.when + "\"";
    return w.empty() ? std::string("none") : w;
  };
  std::vector<ErrorSample> samples;
  std::vector<bool> matched(ours.leakage.size(), false);
  for (size_t i = 0; i < shipped.leakage.size(); ++i) {
    const LeakageState& sl = shipped.leakage[i];
    size_t j = std::find(ourLogic.begin(), ourLogic.end(), shippedLogic[i]) - ourLogic.begin();
    if (j == ourLogic.size())
      fail(750, "{}: the shipped leakage_power state \"{}\" has no state of ours with the same inputs (ours: {}): "
                "rerun `obleff char` for the cell, which writes one state per static input assignment",
           ours.name, sl.when, whens(ours));
    matched[j] = true;
    if (sl.power == 0)
      fail(754, "{}: the shipped leakage_power when \"{}\" is 0: no relative error against it; compare this cell "
                "at another corner or drop it from the sample", ours.name, sl.when);
    ErrorSample s;
    s.cell = ours.name;
    s.arc = sl.when + (ours.leakage[j].when == sl.when ? "" : " (ours " + ours.leakage[j].when + ")");
    s.kind = "leakage_power";
    s.table = ours.leakage[j].power;
    s.reference = sl.power;
    s.error = std::abs(s.table - s.reference) / std::abs(s.reference);
    samples.push_back(s);
  }
  for (size_t j = 0; j < ours.leakage.size(); ++j)
    if (!matched[j])
      fail(751, "{}: our leakage_power state \"{}\" has no shipped state with the same inputs (shipped: {}): the "
                "cells differ in their inputs; check that the sample names the shipped cell", ours.name,
           ours.leakage[j].when, whens(shipped));
  for (auto [side, c] : {std::make_pair("ours", &ours), std::make_pair("the shipped", &shipped)})
    if (!c->cellLeakagePower)
      fail(752, "{}: {} Liberty has no cell_leakage_power: {}", ours.name, side,
           c == &ours ? "rerun `obleff char` for the cell (it writes the mean over the states)"
                      : "compare with a shipped library that states it");
  if (*shipped.cellLeakagePower == 0)
    fail(754, "{}: the shipped cell_leakage_power is 0: no relative error against it; compare this cell at another "
              "corner or drop it from the sample", ours.name);
  ErrorSample s;
  s.cell = ours.name;
  s.arc = "cell";
  s.kind = "cell_leakage_power";
  s.table = *ours.cellLeakagePower;
  s.reference = *shipped.cellLeakagePower;
  s.error = std::abs(s.table - s.reference) / std::abs(s.reference);
  samples.push_back(s);
  return samples;
}

std::map<std::string, double> signedMedians(const std::vector<ErrorSample>& samples) {
  std::map<std::string, std::vector<double>> byKind;
  for (const auto& s : samples) {
    double e = (s.table - s.reference) / s.reference;
    byKind[s.kind].push_back(e);
    byKind["all"].push_back(e);
  }
  std::map<std::string, double> out;
  for (auto& [k, v] : byKind) {
    std::sort(v.begin(), v.end());
    out[k] = v.size() % 2 ? v[v.size() / 2] : 0.5 * (v[v.size() / 2 - 1] + v[v.size() / 2]);
  }
  return out;
}

} // namespace obleff
