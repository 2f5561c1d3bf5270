// obleff mep: the minimum-energy supply of a cell, hd against hdll.
#include "cli/commands.hpp"
#include "cli/corner_choice.hpp"
#include "char/energy.hpp"
#include "char/levels.hpp"
#include "char/shunts.hpp"
#include "kit/corner.hpp"
#include "fit/mep.hpp"
#include "kit/extraction.hpp"
#include "kit/kit.hpp"
#include "kit/twins.hpp"
#include "kit/function.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/plot.hpp"

#include <nlohmann/json.hpp>
#include <chrono>
#include <iostream>

namespace obleff {

namespace {

struct MepOptions {
  std::string libs = "hdll", cell = "inv_1", process = "tt", range = "0.15:1.8", cycle, load = "fo4";
  std::string out = "results", netlist = "plain";
  std::string levelsOf = std::string(OBLEFF_SOURCE_DIR) + "/tests/cases/cells.txt";
  double temp = 25, activity = 1.0, step = 0.05, resolution = 0.005;
  int depth = 20;
};

std::pair<double, double> parseRange(const std::string& r) {
  auto parts = split(r, ':');
  if (parts.size() != 2) fail(310, "--vdd-range '{}': give LOW:HIGH in volts, e.g. 0.15:1.8", r);
  auto lo = parseSpiceNumber(trim(parts[0])), hi = parseSpiceNumber(trim(parts[1]));
  if (!lo || !hi || *lo <= 0 || *hi <= *lo) fail(310, "--vdd-range '{}': give 0 < LOW < HIGH volts", r);
  return {*lo, *hi};
}

std::string fmtE(double v) { return fmt::format("{:.4e}", v); }

void runMep(const MepOptions& o) {
  auto& co = commonOptions();
  Kit kit = openChosenKit();
  auto libs = selectLibraries(kit, o.libs);
  if (o.activity <= 0 || o.activity > 1) fail(311, "--activity {}: give a value in (0, 1]", o.activity);
  double fixedCycle = 0;
  if (!o.cycle.empty()) {
    auto c = parseQuantity(o.cycle, "s");
    if (!c || *c <= 0) fail(312, "--cycle '{}': give a time with its unit, e.g. 1us", o.cycle);
    fixedCycle = *c;
  }
  bool tempOutside = o.temp < -40 || o.temp > 125;
  if (tempOutside)
    logWarn(313, fmt::format("temperature {} C lies outside -40 to 125 C, the range the sky130 models are "
                             "qualified for: results are flagged", o.temp));
  auto [lo, hi] = parseRange(o.range);
  Cache cache(co.cacheDir);
  SimContext ctx = makeSimContext(kit, cache, o.out + "/decks");
  auto t0 = std::chrono::steady_clock::now();

  auto twins = findTwins(libs, {o.cell});
  std::vector<std::pair<const CellLibrary*, MepResult>> results;
  std::vector<std::pair<double, std::string>> floors;
  for (const auto* lib : libs) {
    std::vector<std::string> needed = {twins[0].cellByLib.at(lib->name), lib->fullCellName("inv_1")};
    std::vector<TwinEntry> levelCells;
    if (o.levelsOf != "none") levelCells = findTwins({lib}, readCellList(o.levelsOf));
    for (const auto& t : levelCells) needed.push_back(t.cellByLib.at(lib->name));
    if (o.netlist == "extracted") extractCells(kit, *lib, needed, co.cacheDir);   // one Magic run, cached
    auto cellOf = [&](const std::string& name) -> const Subckt& {
      return cellNetlist(kit, *lib, name, o.netlist, co.cacheDir);
    };
    const Subckt& dut = cellOf(needed[0]);
    const Subckt& drv = cellOf(needed[1]);
    EnergyBench bench;
    bench.dut = &dut;
    bench.driver = &drv;
    auto arcs = enumerateArcs(recogniseFunction(dut));
    bench.arc = arcs.front();
    for (const auto& a : arcs) if (!a.isThreeState()) { bench.arc = a; break; }
    bench.process = o.process;
    bench.temperature = o.temp;
    bench.load = o.load;
    bench.depth = o.depth;
    bench.fixedCycle = fixedCycle;
    bench.activity = o.activity;
    // One set of shunts for every deck of the sweep, chosen at its lowest supply, where the
    // devices conduct least (tt -40 C: an off nfet 1.5e-18 A at 0.2 V against 2.1e-17 A at 1.8 V).
    Corner lowest;
    lowest.process = o.process;
    lowest.temperature = o.temp;
    lowest.vdd = lo;
    lowest.thresholds = libraryThresholds(*lib);
    bench.shunts = chooseShunts(drv, lowest, ctx);
    // The cells that must hold logic levels at the minimum: below the highest of their
    // floors the library is no use, whatever inv_1's energy does there.
    double floor = 0;
    std::string floorCell;
    if (o.levelsOf != "none") {
      std::vector<double> grid;
      for (double v = lo; v < std::min(hi, 0.6) + 1e-9; v += 0.01) grid.push_back(std::round(v * 1e4) / 1e4);
      for (double v = 0.7; v < hi + 1e-9; v += 0.1) grid.push_back(v);
      for (const auto& t : levelCells) {
        const Subckt& c = cellOf(t.cellByLib.at(lib->name));
        auto f = logicLevelFloor(c, o.process, o.temp, bench.shunts, grid, ctx);
        if (!f) fail(314, "{}: {} holds no logic level (within {:.0f} % of VDD) anywhere in {}..{} V; widen --vdd-range or "
                          "leave it out of --levels-of", lib->name, c.name, 100 * kLogicLevelFraction, lo, hi);
        if (*f > floor) { floor = *f; floorCell = c.name; }
      }
      logInfo(fmt::format("mep: {} logic levels hold from {} V up (limited by {})", lib->name, floor, floorCell));
    }
    MepSearch search;
    search.vddLow = std::max(lo, floor);
    search.vddHigh = hi;
    search.coarseStep = o.step;
    search.resolution = o.resolution;
    // pointsPerRound stays MepSearch's count: a refinement set by --jobs moved the minimum with the cores
    // (hdll inv_1 0.2333 V at --jobs 1, 0.2344 V at --jobs 3).
    logInfo(fmt::format("mep: {} {} at {} {} C, VDD {}..{} V", lib->name, dut.name, o.process, o.temp, lo, hi));
    MepResult r = findMinimumEnergy(search, [&](const std::vector<double>& v) {
      logInfo(fmt::format("mep: {} evaluating {} supplies", lib->name, v.size()));
      return simulateEnergy(bench, v, ctx);
    });
    const EnergyPoint& m = r.points[r.minimum];
    nlohmann::json j;
    j["library"] = lib->name;
    j["cell"] = dut.name;
    j["process"] = o.process;
    j["temperature"] = o.temp;
    j["netlist"] = o.netlist;
    j["models"] = kit.devices.models;
    j["stress"] = kit.devices.stress;
    j["temperature_outside_qualified_range"] = tempOutside;
    j["mep_vdd"] = m.vdd;
    j["etot"] = m.etot;
    j["edyn"] = m.edyn;
    j["estat"] = m.estat;
    j["delay"] = m.delay;
    j["cycle"] = m.cycle;
    j["bracket"] = {r.bracketLow, r.bracketHigh};
    j["interior"] = r.interior;
    j["rise_below"] = r.riseBelow;
    j["rise_above"] = r.riseAbove;
    j["load"] = o.load;
    j["activity"] = o.activity;
    j["logic_level_floor"] = floor;
    // Each switching supply's Edyn and switched capacitance (AC probe): check judges their
    // ratio, the bench's own test of its integral (a window that misses an edge shows there).
    for (const auto& p : r.points)
      if (p.switches)
        j["points"].push_back({{"vdd", p.vdd}, {"edyn", p.edyn}, {"switched_capacitance", p.switchedCapacitance}});
    j["floor_cell"] = floorCell;
    j["levels_of"] = o.levelsOf;
    j["shunts"] = {{"chosen_at_vdd", lo}, {"gmin", bench.shunts.gmin}, {"dc_abstol", bench.shunts.dcAbstol}};
    j["cycle_definition"] = fixedCycle > 0 ? "fixed " + o.cycle : fmt::format("depth {} x mean delay", o.depth);
    writeFileAtomic(mepResultPath(o.out, *lib, o.cell, o.process, o.temp, o.netlist), j.dump(2));
    floors.push_back({floor, floorCell});
    results.emplace_back(lib, std::move(r));
  }
  cache.recordRun();
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  std::string stem = fmt::format("{}/mep/{}__{}_{}C", o.out, o.cell, o.process, formatDouble(o.temp));
  std::string libTag;
  for (const auto& [lib, r] : results) libTag += (libTag.empty() ? "" : "_") + lib->name;
  stem += "__" + libTag + netlistTag(o.netlist) + kit.devices.tag();
  // CSV: every evaluated supply, side by side per library.
  std::string csv = "library,vdd_V,switches,edyn_J,estat_J,etot_J,delay_s,leakage_W,cycle_s,switched_capacitance_F,charge_first_C,charge_second_C\n";
  for (const auto& [lib, r] : results)
    for (const auto& p : r.points)
      csv += fmt::format("{},{:.4f},{},{},{},{},{},{},{},{},{},{}\n", lib->name, p.vdd, p.switches ? 1 : 0,
                         p.switches ? fmtE(p.edyn) : "", p.switches ? fmtE(p.estat) : "",
                         p.switches ? fmtE(p.etot) : "", p.switches ? fmtE(p.delay) : "", fmtE(p.leakagePower),
                         p.switches ? fmtE(p.cycle) : "", fmtE(p.switchedCapacitance),
                         p.switches ? fmtE(p.chargeFirstHalf) : "", p.switches ? fmtE(p.chargeSecondHalf) : "");
  writeFileAtomic(stem + ".csv", csv);

  std::vector<PlotSeries> series;
  std::vector<PlotMarker> markers;
  for (const auto& [lib, r] : results) {
    PlotSeries e{lib->name + " Etot", {}, {}}, d{lib->name + " Edyn", {}, {}}, s{lib->name + " Estat", {}, {}};
    for (const auto& p : r.points) {
      if (!p.switches) continue;
      e.x.push_back(p.vdd); e.y.push_back(p.etot);
      d.x.push_back(p.vdd); d.y.push_back(p.edyn);
      s.x.push_back(p.vdd); s.y.push_back(p.estat);
    }
    series.push_back(e); series.push_back(d); series.push_back(s);
    const auto& m = r.points[r.minimum];
    markers.push_back({m.vdd, m.etot, fmt::format("{} MEP {:.3f} V", lib->name, m.vdd)});
  }
  std::string plot = stem + ".png";
  bool plotted = plotLogY(plot, fmt::format("Energy per operation, {} {} {} C", o.cell, o.process, o.temp),
                          "VDD (V)", "energy (J)", series, markers);

  std::string md = fmt::format("# Minimum-energy point: {} ({}, {} C)\n\nDevices: {}; {} netlists.\n\n", o.cell,
                               o.process, o.temp, kit.devices.describe(), o.netlist);
  if (tempOutside) md += "**Flag: the temperature lies outside -40 to 125 C, the models' qualified range.**\n\n";
  md += fmt::format("- Bench: a same-library inv_1 drives the cell; load: {}; only the cell's own supply is integrated.\n",
                    o.load == "fo4" ? "fan-out of 4 copies of the cell" : "20 fF");
  md += "- Edyn: VDD x charge drawn over one low-high-low output cycle, from the first edge's start to the end "
        "of the second hold (output within 1 % of its rail at both instants), with the resting states' leakage "
        "over the window removed.\n";
  md += fmt::format("- Estat: leakage power averaged over every static input state (DC operating points), held over "
                    "a cycle of {}.\n", fixedCycle > 0 ? o.cycle : fmt::format("{} x the cell's own mean delay at that VDD", o.depth));
  md += fmt::format("- Etot = Estat + {} x Edyn. Grid {} V, refined to {} V.\n\n", o.activity, o.step, o.resolution);
  md += "| library | MEP VDD (V) | Etot (J) | Edyn (J) | Estat (J) | delay (s) | Etot rise at -/+ one step | interior |\n|---|---|---|---|---|---|---|---|\n";
  for (const auto& [lib, r] : results) {
    const auto& m = r.points[r.minimum];
    md += fmt::format("| {} | {:.4f} | {} | {} | {} | {} | {:.1f} % / {:.1f} % | {} |\n", lib->name, m.vdd, fmtE(m.etot),
                      fmtE(m.edyn), fmtE(m.estat), fmtE(m.delay), 100 * r.riseBelow, 100 * r.riseAbove,
                      r.interior ? "yes" : "no");
  }
  if (o.levelsOf != "none") {
    md += fmt::format("\nLogic levels (every static state within {:.0f} % of its rail, DC) of the cells in `{}`:\n\n",
                      100 * kLogicLevelFraction, o.levelsOf);
    for (size_t k = 0; k < results.size(); ++k)
      md += fmt::format("- {}: from {:.3f} V up, limited by {}{}\n", results[k].first->name, floors[k].first,
                        floors[k].second,
                        results[k].second.points[results[k].second.minimum].vdd < floors[k].first + o.step - 1e-9
                            ? ": **the minimum lies within one step of this floor**" : "");
  }
  for (size_t k = 0; k < results.size(); ++k) {
    const auto& [lib, r] = results[k];
    bool onFloor = r.points[r.minimum].vdd < floors[k].first + o.step - 1e-9;   // nothing a step below
    if (!r.interior && !onFloor)
      md += fmt::format("\n**{}: the least Etot is not an interior minimum (no higher Etot one step {} V on "
                        "both sides): widen --vdd-range.**\n", lib->name, o.step);
  }
  md += "\nSupplies that did not switch (excluded, never given a value):\n\n";
  bool any = false;
  for (const auto& [lib, r] : results)
    for (const auto& p : r.points)
      if (!p.switches) { md += fmt::format("- {} {:.3f} V: {}\n", lib->name, p.vdd, p.whyNot); any = true; }
  if (!any) md += "- none\n";
  md += fmt::format("\nTable: `{}`. Plot: `{}`{}.\n", stem + ".csv", plot, plotted ? "" : " (gnuplot not found: not drawn)");
  md += fmt::format("\nRun: {:.1f} s wall, {} decks, {} points simulated, {} cache hits.\n", wall, ctx.decksRun,
                    ctx.simulatedPoints, cache.hits());
  writeFileAtomic(stem + ".md", md);
  std::cout << md;
}

} // namespace

void setupMepCommand(CLI::App& app, std::function<void()>& action) {
  auto* cmd = app.add_subcommand("mep", "minimum-energy supply of a cell (Etot = Estat + activity x Edyn against VDD)");
  static MepOptions o;
  cmd->add_option("--lib,--libs", o.libs, "library or libraries (hd,hdll side by side)")->capture_default_str();
  cmd->add_option("--cell", o.cell, "cell short name")->capture_default_str();
  cmd->add_option("--temp", o.temp, "temperature (C)")->capture_default_str();
  cmd->add_option("--process", o.process, "process section of sky130.lib.spice")->capture_default_str()
      ->check(CLI::IsMember({"tt", "ss", "ff", "sf", "fs"}));
  cmd->add_option("--vdd-range", o.range, "supply range LOW:HIGH (V)")->capture_default_str();
  cmd->add_option("--step", o.step, "coarse grid step (V)")->capture_default_str();
  cmd->add_option("--resolution", o.resolution, "VDD resolution of the minimum (V)")->capture_default_str();
  auto* depth = cmd->add_option("--depth", o.depth, "cycle = depth x the cell's mean delay")->capture_default_str()
      ->check(CLI::PositiveNumber);
  auto* cycle = cmd->add_option("--cycle", o.cycle, "fixed cycle time instead (e.g. 1us)");
  depth->excludes(cycle);
  cmd->add_option("--activity", o.activity, "switching activity")->capture_default_str();
  cmd->add_option("--load", o.load, "fo4 (four copies of the cell) or 20f (reference load)")->capture_default_str()
      ->check(CLI::IsMember({"fo4", "20f"}));
  cmd->add_option("--out", o.out, "results folder")->capture_default_str();
  addNetlistOption(cmd, o.netlist);
  cmd->add_option("--levels-of", o.levelsOf, "cells that must hold logic levels at the minimum (cell list file, or none)")
      ->capture_default_str();
  addCommonSimOptions(cmd);
  cmd->callback([&action] { action = [] { runMep(o); }; });
}

} // namespace obleff
