#include "char/characterize.hpp"
#include "kit/function.hpp"
#include "kit/lef.hpp"
#include "kit/verilog_model.hpp"
#include "char/energy.hpp"
#include "char/input_power.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <mutex>

namespace obleff {

int driveStrength(const std::string& cellName) {
  auto u = cellName.rfind('_');
  if (u == std::string::npos) return 1;
  std::string d = cellName.substr(u + 1);
  if (d.empty() || !std::all_of(d.begin(), d.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
    return 1;
  return std::max(1, std::stoi(d));
}

GridSpec cellGrid(const GridSpec& library, const std::string& cellName, double loadPerDrive) {
  GridSpec g = library;
  // Given index points: the table's own ends.
  g.loadMax = g.fixedLoads.empty() ? loadPerDrive * driveStrength(cellName) : g.fixedLoads.back();
  if (!g.fixedSlews.empty()) { g.slewMin = g.fixedSlews.front(); g.slewMax = g.fixedSlews.back(); }
  return g;
}

std::string sdfCondition(const std::map<std::string, int>& side) {
  std::string s;
  for (const auto& [p, v] : side) s += (s.empty() ? "" : " && ") + p + (v ? " == 1'b1" : " == 1'b0");
  return s;
}

namespace {

TableModel tableOf(const ArcGrid& g, const std::function<double(const ArcValues&)>& value) {
  TableModel t;
  t.index1 = g.slews;
  t.index2 = g.loads;
  t.values.assign(g.slews.size(), std::vector<double>(g.loads.size()));
  for (size_t i = 0; i < g.slews.size(); ++i)
    for (size_t j = 0; j < g.loads.size(); ++j) t.values[i][j] = value(g.values[i][j]);
  return t;
}
TableModel tableOf(const ArcGrid& g, int kind) {
  return tableOf(g, [kind](const ArcValues& v) { return tableValue(v, kind); });
}

// "A=0 B=1" (a leakage state) -> "!A&B" (its Liberty when).
std::string whenOfState(const std::string& state) {
  std::string w;
  for (const auto& tok : splitWhitespace(state)) {
    auto eq = tok.find('=');
    w += (w.empty() ? "" : "&") + std::string(tok.substr(eq + 1) == "1" ? "" : "!") + tok.substr(0, eq);
  }
  return w;
}

double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

std::string footprintOf(const CellLibrary& lib, const std::string& cellName) {
  auto u = cellName.rfind('_');
  return driveStrength(cellName) > 0 && u != std::string::npos && u > lib.cellPrefix.size() ? cellName.substr(0, u)
                                                                                              : cellName;
}

} // namespace

void characterizeLeakage(const Subckt& cell, const Corner& corner, SimContext& ctx, LibertyCell& lc) {
  // Leakage of every static input state: a DC run each, VDD times the supply current.
  double sum = 0;
  auto leakage = simulateLeakage(cell, corner.process, corner.temperature, corner.shunts, {corner.vdd}, ctx);
  for (const auto& st : leakage.front()) {
    if (!(st.current > 0))
      fail(432, "{} at {}: state {} draws {} A from VPWR: no leakage to write", cell.name, corner.name(), st.state,
           st.current);
    lc.leakage.push_back({whenOfState(st.state), st.current * corner.vdd});
    sum += st.current * corner.vdd;
  }
  if (!lc.leakage.empty()) lc.cellLeakagePower = sum / static_cast<double>(lc.leakage.size());
}

LibertyCell characterizeCell(const CellLibrary& lib, const Subckt& cell, const Corner& corner,
                             const CharOptions& opt, double loadPerDrive, SimContext& ctx, CellReport* report) {
  CellFunction fn = recogniseFunction(cell);
  crossCheckWithVerilog(lib, cell.name, fn, ctx.workDir);
  std::vector<TimingArc> arcs = enumerateArcs(fn);
  // The three_state_disable arc is simulated with its enable twin.
  std::vector<TimingArc> simulated;
  for (const auto& a : arcs)
    if (a.timingType != "three_state_disable") simulated.push_back(a);
  GridSpec spec = cellGrid(opt.grid, cell.name, loadPerDrive);
  spec.vdd = corner.vdd;   // the internal_power tables are refined as the delays are

  std::vector<ArcGrid> grids(simulated.size());
  std::vector<ArcReport> reports(simulated.size());
  std::mutex m;
  // Arcs side by side: each gets an equal share of the jobs.
  int arcThreads = std::max(1, std::min<int>(static_cast<int>(simulated.size()), ctx.jobs));
  // Rounded up: under make's jobserver idle workers only wait for a slot.
  int jobsPerArc = std::max(1, (ctx.jobs + arcThreads - 1) / arcThreads);
  std::vector<std::function<void()>> tasks;
  for (size_t a = 0; a < simulated.size(); ++a)
    tasks.push_back([&, a] {
      SimContext local = ctx;
      local.jobs = jobsPerArc;
      local.simulatedPoints = 0;
      local.decksRun = 0;
      ArcSimSetup setup;
      setup.cell = &cell;
      setup.arc = simulated[a];
      setup.corner = corner;
      auto eval = [&](const std::vector<ArcSample>& pts) {
        auto v = setup.arc.isThreeState() ? simulateThreeStateArc(setup, pts, local) : simulateArc(setup, pts, local);
        learnHints(setup, pts, v);
        return v;
      };
      ArcGrid g = adaptiveGrid(spec, eval);
      refuseCappedMiss(cell.name, "arc " + setup.arc.name(), corner.name(), g.capped, g.worstCheckedMiss,
                       fmt::format("slew {:.4g} s, load {:.4g} F", g.worstCheckedSlew, g.worstCheckedLoad),
                       spec.maxPointsPerAxis);
      // Convergence: a sample of index points (the four corners of the table and its
      // middle) again with tighter reltol and trtol and 4x finer steps.
      ArcSimSetup tight = setup;
      tight.tight = true;
      tight.tmaxDivisor = 4 * setup.tmaxDivisor;
      size_t ni = g.slews.size() - 1, nj = g.loads.size() - 1;
      std::vector<std::pair<size_t, size_t>> at = {{0, 0}, {0, nj}, {ni, 0}, {ni, nj}, {ni / 2, nj / 2}};
      std::vector<ArcSample> probes;
      for (auto [i, j] : at) probes.push_back({g.slews[i], g.loads[j]});
      auto rerun = tight.arc.isThreeState() ? simulateThreeStateArc(tight, probes, local) : simulateArc(tight, probes, local);
      double worst = 0;
      for (size_t p = 0; p < at.size(); ++p) {
        const ArcValues& v = g.values[at[p].first][at[p].second];
        double e = 0;
        for (int k = 0; k < kTableKinds; ++k)
          e = std::max(e, timingError(tableValue(v, k), tableValue(rerun[p], k), probes[p].slew));
        worst = std::max(worst, e);
        if (e > opt.convergenceTolerance)
          fail(430, "{} arc {} at {}: a rerun with {} and 4x finer steps moves a value by {:.2f} % "
                    "(> {:.1f} %) at slew {:.4g} s, load {:.4g} F: the point has not converged",
               cell.name, setup.arc.name(), corner.name(), tight.simOptions(), 100 * e, 100 * opt.convergenceTolerance,
               probes[p].slew, probes[p].load);
      }
      std::lock_guard<std::mutex> lock(m);
      grids[a] = std::move(g);
      reports[a] = {setup.arc.name(), grids[a].slews.size(), grids[a].loads.size(), grids[a].simulated,
                    grids[a].worstCheckedMiss, grids[a].capped, worst};
      ctx.simulatedPoints += local.simulatedPoints;
      ctx.decksRun += local.decksRun;
    });
  runPool(std::move(tasks), arcThreads, cell.name);

  // Input pins' internal_power: every toggle that leaves the output where it is, side by side.
  std::vector<InputToggle> toggles = enumerateInputToggles(fn);
  std::vector<InputPowerTable> inputPower(toggles.size());
  {
    int threads = std::max(1, std::min<int>(static_cast<int>(toggles.size()), ctx.jobs));
    std::vector<std::function<void()>> ptasks;
    for (size_t k = 0; k < toggles.size(); ++k)
      ptasks.push_back([&, k] {
        SimContext local = ctx;
        local.jobs = std::max(1, (ctx.jobs + threads - 1) / threads);
        local.simulatedPoints = 0;
        local.decksRun = 0;
        InputPowerTable t = inputPowerTable(cell, toggles[k], corner, spec, local);
        refuseCappedMiss(cell.name, toggles[k].pin + " when " + toggles[k].when + " internal_power", corner.name(),
                         t.capped, t.worstCheckedMiss, fmt::format("slew {:.4g} s", t.worstCheckedSlew),
                         spec.maxPointsPerAxis);
        std::lock_guard<std::mutex> lock(m);
        inputPower[k] = std::move(t);
        ctx.simulatedPoints += local.simulatedPoints;
        ctx.decksRun += local.decksRun;
      });
    if (!ptasks.empty()) runPool(std::move(ptasks), threads, cell.name + " input power");
  }

  LibertyCell lc;
  lc.name = cell.name;
  lc.area = readLefSize(lib.lefPath, cell.name).area();
  lc.footprint = footprintOf(lib, cell.name);
  lc.pgPins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"},
               {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
  // Input pins: capacitance from the charge over each edge, median over the pin's points.
  for (const auto& in : fn.inputs) {
    std::vector<double> rise, fall;
    for (size_t a = 0; a < simulated.size(); ++a)
      if (simulated[a].relatedPin == in)
        for (const auto& row : grids[a].values)
          for (const auto& v : row) { rise.push_back(v.riseCapacitance); fall.push_back(v.fallCapacitance); }
    if (rise.empty()) fail(431, "{}: input {} has no arc: no capacitance measured", cell.name, in);
    LibertyPin p;
    p.name = in;
    p.direction = "input";
    p.riseCapacitance = median(rise);
    p.fallCapacitance = median(fall);
    p.capacitance = 0.5 * (*p.riseCapacitance + *p.fallCapacitance);
    for (const auto& t : inputPower) {
      if (t.toggle.pin != in) continue;
      PowerGroup g;
      g.when = t.toggle.when;
      TableModel rise, fall;
      rise.index1 = fall.index1 = t.slews;
      for (const auto& v : t.values) { rise.values.push_back({v.rise}); fall.values.push_back({v.fall}); }
      g.risePower = rise;
      g.fallPower = fall;
      p.internalPower.push_back(g);
    }
    lc.pins.push_back(p);
  }
  LibertyPin out;
  out.name = fn.output;
  out.direction = "output";
  out.function = fn.libertyFunction();
  if (fn.threeState()) out.threeState = fn.libertyThreeState();
  for (size_t a = 0; a < simulated.size(); ++a) {
    const TimingArc& arc = simulated[a];
    const ArcGrid& g = grids[a];
    TimingGroup t;
    t.relatedPin = arc.relatedPin;
    t.timingSense = arc.timingSense;
    t.timingType = arc.timingType;
    t.when = arc.when;
    if (!arc.when.empty()) t.sdfCond = sdfCondition(arc.sideInputs);
    t.cellRise = tableOf(g, 0);
    t.cellFall = tableOf(g, 1);
    t.riseTransition = tableOf(g, 2);
    t.fallTransition = tableOf(g, 3);
    out.timing.push_back(t);
    if (arc.timingType == "combinational") {
      PowerGroup pg;
      pg.relatedPin = arc.relatedPin;
      pg.when = arc.sensitisingWhen;
      pg.risePower = tableOf(g, [](const ArcValues& v) { return v.risePower; });
      pg.fallPower = tableOf(g, [](const ArcValues& v) { return v.fallPower; });
      out.internalPower.push_back(pg);
    }
    if (arc.timingType == "three_state_enable") {
      TimingGroup d;
      d.relatedPin = arc.relatedPin;
      d.timingType = "three_state_disable";
      for (const auto& other : arcs)
        if (other.timingType == "three_state_disable" && other.relatedPin == arc.relatedPin) d.timingSense = other.timingSense;
      d.cellRise = tableOf(g, 4);
      d.cellFall = tableOf(g, 5);
      out.timing.push_back(d);
    }
  }
  setDesignLimits(out);
  lc.pins.push_back(out);
  characterizeLeakage(cell, corner, ctx, lc);
  if (report) {
    report->cell = cell.name;
    report->function = out.function;
    report->threeState = out.threeState;
    report->arcs = reports;
    for (const auto& r : reports) report->simulated += r.simulated;
    for (const auto& t : inputPower) {
      report->inputPower.push_back({t.toggle.pin + " when " + t.toggle.when, t.slews.size(), 0, t.simulated,
                                    t.worstCheckedMiss, t.capped, 0});
      report->simulated += t.simulated;
    }
  }
  return lc;
}

} // namespace obleff

#include "char/fo4_point.hpp"
#include "kit/twins.hpp"

namespace obleff {

LibraryAxes probeLibraryAxes(const CellLibrary& lib, const Corner& corner, SimContext& ctx) {
  ArcSimSetup setup = inverterArc(libraryNetlist(lib).cell(lib.fullCellName("inv_1")), corner);
  LibraryAxes ax;
  // A first slew: a gate delay at this supply; then self-consistent twice.
  double slew = delayEstimate(corner.vdd);
  auto v = simulateArc(setup, {{slew, 4e-15}}, ctx)[0];
  ax.inverterCapacitance = 0.5 * (v.riseCapacitance + v.fallCapacitance);
  ax.loadPerDrive = 64 * ax.inverterCapacitance;
  for (int i = 0; i < 3; ++i) {
    auto w = simulateArc(setup, {{slew, ax.loadPerDrive}}, ctx)[0];
    slew = std::max(w.riseTransition, w.fallTransition);
  }
  ax.slewMax = slew;
  return ax;
}

} // namespace obleff
