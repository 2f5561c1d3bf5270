// obleff compare: hd or hdll at the minimum-energy corner, twin by twin. Each cell at its
// fan-out-of-4 point (direct runs): area, Cin, delay, energy per output cycle, leakage,
// energy per operation and its energy-delay product; a verdict per pair and overall, and
// the temperature at which the overall verdict flips, from the corners of --temps.
#include "cli/commands.hpp"
#include "cli/corner_choice.hpp"
#include "char/shunts.hpp"
#include "char/waveform.hpp"
#include "char/fo4_point.hpp"
#include "fit/compare.hpp"
#include "fit/mep.hpp"
#include "kit/corner.hpp"
#include "kit/extraction.hpp"
#include "kit/twins.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"
#include "verify/plot.hpp"

#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <mutex>

namespace obleff {

namespace {
namespace fs = std::filesystem;

struct CompareCommand {
  std::string libs = "hd,hdll", cells = std::string(OBLEFF_SOURCE_DIR) + "/tests/cases/cells.txt";
  std::string temps = "-40,0,25,85,125";
  CornerChoice corner;
  double activity = 1.0;
  int depth = 20;
  bool runMep = false;
};

// One temperature: each library's corner and FO4 reference, and every pair's two points.
struct TemperatureRun {
  double temperature = 0;
  std::vector<Corner> corners;          // per library
  std::vector<InverterFo4> fo4;         // per library
  std::vector<std::vector<Fo4Point>> points;   // [pair][library]
  std::vector<TwinRatios> ratios;       // per pair, second / first
  double overallEdp = 0;                // geometric mean of the pairs' EDP ratios
};

std::string mepCommand(const CompareCommand& o, const std::string& lib, double temp) {
  auto& co = commonOptions();
  return fmt::format("mep --libs {} --cell inv_1 --process {} --temp {} --vdd-range 0.1:0.6 --levels-of {} --out {} "
                     "--netlist {} --cache {} --jobs {}{}", lib, o.corner.process, formatDouble(temp), shellQuote(o.cells),
                     shellQuote(o.corner.out), o.corner.netlist, shellQuote(co.cacheDir), co.jobs, co.devices.flags());
}

std::string e3(double v) { return fmt::format("{:.3e}", v); }

void runCompare(const CompareCommand& o) {
  auto& co = commonOptions();
  if (!(o.activity >= 0 && o.activity <= 1))
    fail(820, "--activity {}: a switching activity lies in 0..1 (output cycles per operation)", o.activity);
  Kit kit = openChosenKit();
  auto libs = selectLibraries(kit, o.libs);
  if (libs.size() != 2) fail(821, "--libs '{}': compare takes two libraries (e.g. hd,hdll)", o.libs);
  auto twins = findTwins(libs, readCellList(o.cells));
  // --temp first (the report's main table), then the others of --temps, ascending.
  std::vector<double> temps;
  for (const auto& t : split(o.temps, ',')) {
    auto v = parseSpiceNumber(trim(t));
    if (!v) fail(822, "--temps '{}': give temperatures in C, comma-separated", o.temps);
    temps.push_back(*v);
  }
  temps.push_back(o.corner.temp);
  std::sort(temps.begin(), temps.end());
  temps.erase(std::unique(temps.begin(), temps.end()), temps.end());
  for (double t : temps)
    if (t < -40 || t > 125) logWarn(823, fmt::format("{} C lies outside -40 to 125 C, the models' qualified range: flagged", t));

  // Every corner needs its minimum-energy supply: run it (--run-mep) or name what to run.
  if (o.corner.vdd == "mep") {
    std::vector<std::string> missing;
    for (double t : temps)
      for (const auto* lib : libs)
        if (!fs::exists(mepResultPath(o.corner.out, *lib, "inv_1", o.corner.process, t, o.corner.netlist))) {
          if (o.runMep) runSubcommand(mepCommand(o, lib->name, t));
          else missing.push_back("obleff " + mepCommand(o, lib->name, t));
        }
    if (!missing.empty()) {
      std::string list;
      for (const auto& m : missing) list += "\n  " + m;
      fail(824, "no minimum-energy result for {} corner(s); run (or add --run-mep):{}", missing.size(), list);
    }
  }

  // The cells as the chosen netlists give them (extracted: one Magic run per library, cached).
  if (o.corner.netlist == "extracted")
    for (const auto* lib : libs) {
      std::vector<std::string> names = {lib->fullCellName("inv_1")};
      for (const auto& t : twins) names.push_back(t.cellByLib.at(lib->name));
      extractCells(kit, *lib, names, co.cacheDir);
    }
  auto cellOf = [&](const CellLibrary& lib, const std::string& name) -> const Subckt& {
    return cellNetlist(kit, lib, name, o.corner.netlist, co.cacheDir);
  };
  Cache cache(co.cacheDir);
  auto t0 = std::chrono::steady_clock::now();
  std::vector<TemperatureRun> runs;
  OperationModel op{o.activity, o.depth};
  for (double t : temps) {
    TemperatureRun run;
    run.temperature = t;
    SimContext ctx = makeSimContext(kit, cache, o.corner.out + "/compare/decks");
    for (const auto* lib : libs) {
      CornerChoice cc = o.corner;
      cc.temp = t;
      Corner c;
      c.process = o.corner.process;
      c.temperature = t;
      c.vdd = resolveVdd(cc, *lib);
      c.thresholds = libraryThresholds(*lib);
      const Subckt& inv = cellOf(*lib, lib->fullCellName("inv_1"));
      c.shunts = chooseShunts(inv, c, ctx);   // once per temperature and library, before its decks
      c.waveform = measureDriverWaveform(inv, c, ctx);   // every input's edge, as char's (char/waveform.hpp)
      logInfo(fmt::format("compare: {} at {} ({} V): inv_1 at FO4", lib->name, c.name(), c.vdd));
      run.corners.push_back(c);
      run.fo4.push_back(measureInverterFo4(inv, c, ctx));
    }
    run.points.assign(twins.size(), std::vector<Fo4Point>(libs.size()));
    std::vector<std::function<void()>> tasks;
    for (size_t p = 0; p < twins.size(); ++p)
      for (size_t k = 0; k < libs.size(); ++k)
        tasks.push_back([&, p, k] {
          SimContext local = ctx;
          local.jobs = 1;
          const CellLibrary& lib = *libs[k];
          const Subckt& cell = cellOf(lib, twins[p].cellByLib.at(lib.name));
          run.points[p][k] = measureFo4Point(lib, cell, run.corners[k], run.fo4[k], local);
        });
    runPool(std::move(tasks), co.jobs, fmt::format("compare at {} C", formatDouble(t)));
    std::vector<double> edp;
    for (const auto& pts : run.points) {
      run.ratios.push_back(twinRatios(pts[0], pts[1], op));
      edp.push_back(run.ratios.back().edp);
    }
    run.overallEdp = geometricMean(edp);
    runs.push_back(std::move(run));
  }
  cache.recordRun();
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  const std::string A = libs[0]->name, B = libs[1]->name;
  const TemperatureRun* atTemp = nullptr;   // the run at --temp (always among them)
  for (const auto& r : runs) if (r.temperature == o.corner.temp) atTemp = &r;
  std::string stem = fmt::format("{}/compare/{}_{}_{}_{}C{}{}", o.corner.out, A, B, o.corner.process,
                                 formatDouble(o.corner.temp), netlistTag(o.corner.netlist),
                                 kit.devices.tag());
  fs::create_directories(o.corner.out + "/compare");

  // CSV: every temperature, pair and library.
  std::string csv = "temperature_C,library,pair,cell,vdd_V,area_um2,cin_F,load_F,delay_s,delay_fo4,energy_cycle_J,"
                    "leakage_W,energy_op_J,edp_Js\n";
  for (const auto& r : runs)
    for (size_t p = 0; p < twins.size(); ++p)
      for (size_t k = 0; k < libs.size(); ++k) {
        const Fo4Point& x = r.points[p][k];
        csv += fmt::format("{},{},{},{},{:.4f},{:.4f},{:.5e},{:.5e},{:.5e},{:.4f},{:.5e},{:.5e},{:.5e},{:.5e}\n",
                           formatDouble(r.temperature), libs[k]->name, twins[p].requested, x.cell, r.corners[k].vdd,
                           x.area, x.cin, x.load, x.delay, x.delay / r.fo4[k].delay, x.energyPerCycle, x.leakage,
                           energyPerOperation(x, op), energyDelayProduct(x, op));
      }
  writeFileAtomic(stem + ".csv", csv);

  // The plot: energy per operation against delay at --temp, each pair joined.
  std::vector<PlotSeries> series;
  std::vector<PlotMarker> markers;
  PlotSeries sa{A, {}, {}}, sb{B, {}, {}};
  for (size_t p = 0; p < twins.size(); ++p) {
    const Fo4Point &a = atTemp->points[p][0], &b = atTemp->points[p][1];
    series.push_back({"", {a.delay, b.delay}, {energyPerOperation(a, op), energyPerOperation(b, op)}});
    sa.x.push_back(a.delay); sa.y.push_back(energyPerOperation(a, op));
    sb.x.push_back(b.delay); sb.y.push_back(energyPerOperation(b, op));
    markers.push_back({b.delay, energyPerOperation(b, op), twins[p].requested});
  }
  series.push_back(sa);
  series.push_back(sb);
  bool plotted = plotLogLog(stem + ".png", fmt::format("Energy per operation against FO4 delay, {} vs {}, {} {} C, {}",
                                                       A, B, o.corner.process, formatDouble(o.corner.temp),
                                                       o.corner.vdd == "mep" ? "each at its minimum-energy supply"
                                                                             : o.corner.vdd + " V"),
                            "delay at FO4 (s)", "energy per operation (J)", series, markers);

  // The tie band is a bound of the one table (src/verify/bounds.cpp).
  const Bound& band = boundOf(BoundId::VerdictBand);
  auto verdict = [&](double edpRatio) { return verdictOf(edpRatio, A, B, band.high); };
  std::string md = fmt::format("# {} or {}: twin by twin at the minimum-energy corner\n\nDevices: {}; {} netlists.\n\n",
                               A, B, kit.devices.describe(), o.corner.netlist);
  md += fmt::format(
      "Each library at its own supply{} ({} {} C). Every cell is measured at its fan-out-of-4 point by direct "
      "ngspice runs: load = 4 x its own mean input capacitance, input slew = the slew the library's inv_1 produces at "
      "FO4 when driven by that slew itself. Delay: mean of `cell_rise` and `cell_fall` over the combinational arcs "
      "(50 % thresholds of the shipped header). Energy per output cycle: what the supply delivers over one "
      "low-high-low cycle into that load (`rise_power` + `fall_power` + C.VDD^2), mean over the arcs. Leakage: mean "
      "over every static input state (DC points). An operation: {} output cycle(s) plus the leakage held over {} "
      "stages of the cell's own delay (as `obleff mep` defines Estat). Verdict: the lower energy-delay product (EDP) "
      "per operation wins; within {:.0f} % it is `either`.\n\n",
      o.corner.vdd == "mep" ? " (the minimum-energy supply `obleff mep` found for its inv_1, above the logic-level "
                              "floor of the compared cells)" : " " + o.corner.vdd + " V",
      o.corner.process, formatDouble(o.corner.temp), formatDouble(o.activity), o.depth, 100 * band.high);
  md += "| library | VDD | inv_1 FO4 delay | FO4 input slew | inv_1 Cin |\n|---|---|---|---|---|\n";
  for (size_t k = 0; k < libs.size(); ++k)
    md += fmt::format("| {} | {:.4f} V | {} s | {} s | {:.3f} fF |\n", libs[k]->name, atTemp->corners[k].vdd,
                      e3(atTemp->fo4[k].delay), e3(atTemp->fo4[k].slew), atTemp->fo4[k].cin * 1e15);
  md += fmt::format("\n| pair | area {0} / {1} (um^2) | Cin {0} / {1} (fF) | delay {0} / {1} (FO4 of own inv_1) | "
                    "delay {0} / {1} (s) | E/cycle {0} / {1} (J) | leakage {0} / {1} (W) | E/op {0} / {1} (J) | "
                    "EDP {1}/{0} | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n", A, B);
  for (size_t p = 0; p < twins.size(); ++p) {
    const Fo4Point &a = atTemp->points[p][0], &b = atTemp->points[p][1];
    const TwinRatios& r = atTemp->ratios[p];
    md += fmt::format("| {} | {:.2f} / {:.2f} | {:.3f} / {:.3f} | {:.2f} / {:.2f} | {} / {} | {} / {} | {} / {} | "
                      "{} / {} | {:.3f} | {} |\n", twins[p].requested, a.area, b.area, a.cin * 1e15, b.cin * 1e15,
                      a.delay / atTemp->fo4[0].delay, b.delay / atTemp->fo4[1].delay, e3(a.delay), e3(b.delay),
                      e3(a.energyPerCycle), e3(b.energyPerCycle), e3(a.leakage), e3(b.leakage),
                      e3(energyPerOperation(a, op)), e3(energyPerOperation(b, op)), r.edp, verdict(r.edp));
  }
  md += "\nOne line per pair:\n\n";
  for (size_t p = 0; p < twins.size(); ++p) {
    const TwinRatios& r = atTemp->ratios[p];
    std::string v = verdict(r.edp);
    md += fmt::format("- {}: **{}** — {} EDP {:.2f}x {} (energy {:.2f}x, delay {:.2f}x, leakage {:.2f}x, area {:.2f}x, "
                      "Cin {:.2f}x)\n", twins[p].requested, v, B, r.edp, A, r.energy, r.delay, r.leakage, r.area, r.cin);
  }
  md += fmt::format("\n**Overall at {} C: {}** — geometric mean of the pairs' EDP ratio {}/{} = {:.3f}.\n",
                    formatDouble(o.corner.temp), verdict(atTemp->overallEdp), B, A, atTemp->overallEdp);

  // Temperature: the overall ratio and each pair's at every corner, and where it crosses 1.
  if (runs.size() > 1) {
    md += fmt::format("\n## Against temperature (each library at its own minimum-energy supply per temperature)\n\n"
                      "| temperature | VDD {0} | VDD {1} | overall EDP {1}/{0} | verdict |", A, B);
    for (const auto& t : twins) md += " " + t.requested + " |";
    md += "\n|---|---|---|---|---|";
    for (size_t p = 0; p < twins.size(); ++p) md += "---|";
    md += "\n";
    std::vector<double> ts, overall;
    for (const auto& r : runs) {
      md += fmt::format("| {} C{} | {:.4f} V | {:.4f} V | {:.3f} | {} |", formatDouble(r.temperature),
                        r.temperature < -40 || r.temperature > 125 ? " (flagged)" : "", r.corners[0].vdd,
                        r.corners[1].vdd, r.overallEdp, verdict(r.overallEdp));
      for (const auto& x : r.ratios) md += fmt::format(" {:.3f} |", x.edp);
      md += "\n";
      ts.push_back(r.temperature);
      overall.push_back(r.overallEdp);
    }
    auto flip = flipTemperature(ts, overall);
    md += flip ? fmt::format("\n**The overall verdict flips near {:.0f} C** (EDP ratio crosses 1 between the corners "
                             "either side, by linear interpolation).\n", *flip)
               : fmt::format("\nThe overall verdict does not flip between {} C and {} C.\n", formatDouble(ts.front()),
                             formatDouble(ts.back()));
    for (size_t p = 0; p < twins.size(); ++p) {
      std::vector<double> rp;
      for (const auto& r : runs) rp.push_back(r.ratios[p].edp);
      if (auto f = flipTemperature(ts, rp)) md += fmt::format("- {} flips near {:.0f} C.\n", twins[p].requested, *f);
    }
  }
  md += fmt::format("\nTable: `{}.csv`. Plot: `{}.png`{}.\n\nRun: {:.1f} s wall.\n", stem, stem,
                    plotted ? "" : " (gnuplot not found: not drawn)", wall);
  writeFileAtomic(stem + ".md", md);
  std::cout << md;
}

} // namespace

void setupCompareCommand(CLI::App& app, std::function<void()>& action) {
  static CompareCommand o;
  auto* cmd = app.add_subcommand("compare", "hd or hdll: each twin pair at FO4 at the minimum-energy corner, with verdicts");
  cmd->add_option("--libs", o.libs, "the two libraries, comma-separated")->capture_default_str();
  cmd->add_option("--cells", o.cells, "cell list file (short names; each cell's twin in the other library)")
      ->capture_default_str();
  cmd->add_option("--temps", o.temps, "further temperatures (C) to find where the verdict flips")->capture_default_str();
  cmd->add_option("--activity", o.activity, "output cycles per operation (0..1)")->capture_default_str();
  cmd->add_option("--depth", o.depth, "leakage held over depth x the cell's delay per operation")->capture_default_str()
      ->check(CLI::PositiveNumber);
  cmd->add_flag("--run-mep", o.runMep, "run `obleff mep` for corners that have no stored result");
  addCornerOptions(cmd, o.corner);
  addNetlistOption(cmd, o.corner.netlist);
  addCommonSimOptions(cmd);
  cmd->callback([&action] { action = [] { runCompare(o); }; });
}

} // namespace obleff
