// obleff char: NLDM Liberty for the hd/hdll twins at a new corner. It probes each
// library's axes, writes a Makefile (one job per cell, a merge per library) and runs
// make; `obleff char-cell` is the per-cell job the Makefile calls.
#include "cli/commands.hpp"
#include "cli/char_run.hpp"
#include "cli/corner_choice.hpp"
#include "char/characterize.hpp"
#include "char/shunts.hpp"
#include "char/waveform.hpp"
#include "fit/mep.hpp"
#include "kit/corner.hpp"
#include "kit/extraction.hpp"
#include "kit/kit.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"
#include "verify/unproven.hpp"

#include <nlohmann/json.hpp>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <unistd.h>

namespace obleff {

namespace {
namespace fs = std::filesystem;

nlohmann::json cornerJson(const std::string& lib, const Corner& c, const GridSpec& g, const LibraryAxes& ax,
                          const std::string& netlist, const Devices& devices, const std::string& libraryName) {
  nlohmann::json j;
  j["library"] = lib;
  j["library_name"] = libraryName;
  j["netlist"] = netlist;
  j["models"] = devices.models;
  j["stress"] = devices.stress;
  j["process"] = c.process;
  j["vdd"] = c.vdd;
  j["temperature"] = c.temperature;
  j["liberate_style"] = c.liberateStyle;
  j["shunts"] = {{"gmin", c.shunts.gmin}, {"dc_abstol", c.shunts.dcAbstol}, {"dc_floor", c.shunts.dcFloor(c.vdd)}};
  const Thresholds& t = c.thresholds;
  j["thresholds"] = {t.inputRise, t.inputFall, t.outputRise, t.outputFall, t.slewLowerRise, t.slewUpperRise,
                     t.slewLowerFall, t.slewUpperFall, t.slewDerate};
  j["grid"] = {{"slew_min", g.slewMin}, {"slew_max", g.slewMax}, {"load_min", g.loadMin},
               {"initial_points", g.initialPoints}, {"max_points", g.maxPointsPerAxis}, {"target", g.target},
               {"index_from", g.indexFrom}};
  j["driver_waveform"] = {{"fractions", waveformFractions()}, {"rise", c.waveform.rise}, {"fall", c.waveform.fall}};
  j["inverter_capacitance"] = ax.inverterCapacitance;
  j["load_per_drive"] = ax.loadPerDrive;
  return j;
}

void runCharCell(const CharCommand& o) {
  std::string libName;
  Corner corner;
  GridSpec grid;
  double loadPerDrive = 0;
  std::string netlist;
  Devices devices;
  readCornerJson(o.cornerFile, &libName, &corner, &grid, &loadPerDrive, &netlist, &devices);
  // The devices char chose for the whole library, not this job's options.
  Kit kit = openKit(commonOptions().kit, devices);
  const CellLibrary& lib = kit.library(libName);
  const Subckt& cell = cellNetlist(kit, lib, lib.fullCellName(o.cell), netlist, commonOptions().cacheDir);
  Cache cache(commonOptions().cacheDir);
  SimContext ctx = makeSimContext(kit, cache, fs::path(o.fragment).parent_path().string() + "/decks");
  CharOptions opt;
  opt.grid = grid;
  if (!grid.indexFrom.empty()) {
    // The cell's own table in that Liberty: its first timing group's cell_rise index.
    LibertyFile f = readLibertyFile(grid.indexFrom);
    LibertyLibrary shipped = libraryModel(f.library, grid.indexFrom);
    const LibertyCell* sc = findCell(shipped, cell.name);
    if (!sc) fail(447, "{} is not in {} (--index-from): no index points to take", cell.name, grid.indexFrom);
    for (const auto& p : sc->pins)
      for (const auto& t : p.timing)
        if (opt.grid.fixedSlews.empty() && t.cellRise && t.cellRise->index1.size() > 1) {
          opt.grid.fixedSlews = t.cellRise->index1;
          opt.grid.fixedLoads = t.cellRise->index2;
        }
    if (opt.grid.fixedSlews.empty()) fail(448, "{} in {} has no cell_rise table to take index points from", cell.name, grid.indexFrom);
  }
  CellReport rep;
  auto t0 = std::chrono::steady_clock::now();
  LibertyCell lc = characterizeCell(lib, cell, corner, opt, loadPerDrive, ctx, &rep);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  nlohmann::json r;
  r["cell"] = rep.cell;
  r["function"] = rep.function;
  r["three_state"] = rep.threeState;
  r["simulated_points"] = ctx.simulatedPoints;
  r["decks"] = ctx.decksRun;
  r["wall_s"] = wall;
  for (const auto& a : rep.arcs)
    r["arcs"].push_back({{"arc", a.arc}, {"slews", a.slews}, {"loads", a.loads}, {"points", a.simulated},
                         {"worst_checked_miss", a.worstCheckedMiss}, {"capped", a.capped},
                         {"convergence_error", a.convergenceError}});
  for (const auto& a : rep.inputPower)
    r["input_power"].push_back({{"toggle", a.arc}, {"slews", a.slews}, {"points", a.simulated},
                                {"worst_checked_miss", a.worstCheckedMiss}, {"capped", a.capped}});
  writeFileAtomic(o.fragment.substr(0, o.fragment.size() - 4) + ".json", r.dump(2));
  writeFileAtomic(o.fragment.substr(0, o.fragment.size() - 4) + ".tpl", writeTableTemplates(lc));
  writeFileAtomic(o.fragment, writeLibertyCell(lc));
  cache.recordRun();
}

} // namespace

std::vector<std::string> runCharacterisation(const CharCommand& o) {
  auto& co = commonOptions();
  Kit kit = openChosenKit();
  auto libs = selectLibraries(kit, o.libs);
  auto twins = findTwins(libs, readCellList(o.cells));
  Cache cache(co.cacheDir);
  if (o.corner.temp < -40 || o.corner.temp > 125)
    logWarn(443, fmt::format("temperature {} C lies outside -40 to 125 C: the corner is flagged", o.corner.temp));

  std::string makefile;
  std::vector<std::string> targets;
  std::string rules;
  std::string obleffBin = selfExecutable();
  std::string dirTag;
  const std::string unprovenList = o.unprovenList.empty() ? defaultUnprovenPath() : o.unprovenList;
  const auto unproven = readUnproven(unprovenList);
  for (const auto* lib : libs) {
    Corner c;
    c.process = o.corner.process;
    c.temperature = o.corner.temp;
    c.liberateStyle = o.liberateStyle;
    c.vdd = resolveVdd(o.corner, *lib);
    c.thresholds = o.liberateStyle ? liberateStyleThresholds() : libraryThresholds(*lib);
    std::string tag = charTag(*lib, c.process, c.temperature, c.vdd, o.corner.netlist);
    std::string libraryName = "obleff_" + tag;
    std::string dir = charDirectory(o.corner.out, tag);
    fs::create_directories(dir + "/cells");
    SimContext ctx = makeSimContext(kit, cache, dir + "/decks");
    // Once per corner and library, before any deck of it: every cell job reads them from corner.json.
    c.shunts = chooseShunts(cellNetlist(kit, *lib, lib->fullCellName("inv_1"), o.corner.netlist, co.cacheDir), c, ctx);
    // The edge every input of this run gets (char/waveform.hpp): before anything is timed.
    c.waveform = measureDriverWaveform(cellNetlist(kit, *lib, lib->fullCellName("inv_1"), o.corner.netlist, co.cacheDir),
                                       c, ctx);
    std::string indexFrom;
    if (!o.indexFrom.empty()) {
      indexFrom = lib->shippedLibertyPath(o.indexFrom);
      if (!fs::exists(indexFrom))
        fail(446, "--index-from {}: {} has no such shipped corner ({} not found); `obleff corners` lists them",
             o.indexFrom, lib->name, indexFrom);
    }
    // The upper ends from the library's own inv_1, unless the index points are given.
    LibraryAxes ax;
    if (indexFrom.empty()) {
      logInfo(fmt::format("char: probing {} axes at {} ({} V)", lib->name, c.name(), c.vdd));
      ax = probeLibraryAxes(*lib, c, ctx);
    }
    GridSpec g = baseGridSpec(o.liberateStyle, ax.slewMax);
    g.target = o.target;
    g.maxPointsPerAxis = o.maxPoints;
    g.indexFrom = indexFrom;
    writeFileAtomic(dir + "/corner.json", cornerJson(lib->name, c, g, ax, o.corner.netlist, kit.devices, libraryName).dump(2));
    std::string axes = g.indexFrom.empty()
                           ? fmt::format("slews {:.3g}..{:.3g} ns, loads {:.3g} fF..{:.3g} fF per unit drive",
                                         g.slewMin * 1e9, g.slewMax * 1e9, g.loadMin * 1e15, ax.loadPerDrive * 1e15)
                           : "at the index points of " + fs::path(g.indexFrom).filename().string();
    std::string provenance = fmt::format(
        "obleff: {} at {} {} V {} C from this project's ngspice runs ({} netlists, {}); thresholds {}; {}; "
        "simulator shunts {} (chosen from the devices' off currents, confirmed on inv_1 a decade lower); input edges: {}",
        lib->name, o.corner.process, c.vdd, o.corner.temp, o.corner.netlist, kit.devices.describe(),
        o.liberateStyle ? "Liberate-style 20/80 slew, 50 % delay" : "from the shipped header", axes,
        c.shunts.describe(c.vdd), describeWaveform(c.waveform));
    if (!o.notProven.empty()) provenance += "; NOT PROVEN: " + o.notProven;
    // Devices that miss a bound where they were measured are not proven at any corner: each
    // Liberty of them says so, with every row and value, wherever it is written (issue 41).
    const std::string mark = notProvenMark(unprovenRowsOfDevices(unproven, lib->name, o.corner.netlist, kit.devices.models,
                                                                 kit.devices.stress),
                                           unprovenList == defaultUnprovenPath() ? "data/unproven.md" : unprovenList);
    if (!mark.empty()) {
      provenance += "; " + mark;
      logWarn(765, fmt::format("char: {} at {}: {}; the Liberty's header says so", lib->name, c.name(), mark));
    }
    writeFileAtomic(dir + "/header.lib", writeLibertyHeader(headerModel(libraryName, c, provenance)));
    writeFileAtomic(dir + "/footer.lib", writeLibertyFooter());
    if (o.corner.netlist == "extracted") {
      // Every cell's layout extracted up front, one Magic run per library (cached).
      std::vector<std::string> names;
      for (const auto& t : twins) names.push_back(t.cellByLib.at(lib->name));
      logInfo(fmt::format("char: extracting {} {} cells with Magic", names.size(), lib->name));
      extractCells(kit, *lib, names, co.cacheDir);
    }
    std::string cellsVar;
    for (const auto& t : twins) {
      std::string full = t.cellByLib.at(lib->name);
      std::string frag = "cells/" + full + ".lib";
      cellsVar += " " + frag;
      rules += fmt::format("{d}/{f}: {d}/corner.json\n\t+$(LAUNCH) $(OBLEFF) -q char-cell --corner {d}/corner.json "
                           "--cell {c} --fragment {d}/{f} --cache $(CACHE) --jobs $(CELL_JOBS){k}\n\n",
                           fmt::arg("d", dir), fmt::arg("f", frag), fmt::arg("c", full),
                           fmt::arg("k", co.keepDecks ? " --keep-decks" : ""));
    }
    std::string merged = charLibertyPath(o.corner.out, tag);
    std::string deps, tpls;
    for (const auto& f : split(trim(cellsVar), ' ')) {
      deps += " " + dir + "/" + f;
      tpls += " " + dir + "/" + f.substr(0, f.size() - 4) + ".tpl";
    }
    // Header, the templates every cell names (once each), the cells, the footer.
    rules += fmt::format("{m}: {d}/header.lib{deps} {d}/footer.lib\n\t{{ cat {d}/header.lib; sort -u{tpls}; cat{deps} {d}/footer.lib; }} > {m}.tmp && mv {m}.tmp {m}\n\n",
                         fmt::arg("m", merged), fmt::arg("d", dir), fmt::arg("deps", deps), fmt::arg("tpls", tpls));
    targets.push_back(merged);
    dirTag += (dirTag.empty() ? "" : "__") + tag;
  }
  int cellsTotal = static_cast<int>(twins.size() * libs.size());
  int makeJobs = std::max(1, std::min(co.jobs, cellsTotal));
  // Every cell job may use every core: cells differ ~10x in cost (inv_1 against einvp_1),
  // and a fixed share left cores idle while the last cells ran (at the MEP corner nor2_1's
  // two arcs on one ngspice each, 6 cores idle). The cell jobs take make's jobserver ('+'),
  // and simulate a point only while holding a slot (src/sim/jobserver.hpp), so at most
  // `make -j` points run at once.
  int cellJobs = co.jobs;
  makefile = "# Written by obleff char. `make -j` runs the per-cell jobs and merges each library;\n"
             "# set LAUNCH (e.g. LAUNCH=srun) to send the cell jobs to other machines.\n";
  makefile += "LAUNCH ?=\nOBLEFF ?= " + obleffBin + "\nCACHE ?= " + co.cacheDir + "\nCELL_JOBS ?= " +
              std::to_string(cellJobs) + "\n\nall:";
  for (const auto& t : targets) makefile += " " + t;
  makefile += "\n\n" + rules;
  std::string mk = o.corner.out + "/char/Makefile." + dirTag;
  writeFileAtomic(mk, makefile);
  logInfo(fmt::format("char: make -j{} -f {} ({} cell jobs, {} jobs each)", makeJobs, mk, cellsTotal, cellJobs));
  auto t0 = std::chrono::steady_clock::now();
  requireTool("make");
  int rc = std::system(fmt::format("make --no-print-directory -j{} -f {} all 1>&2", makeJobs, shellQuote(mk)).c_str());
  if (rc != 0)
    fail(445, "characterisation failed (make exit {}): the errors above name the cell, arc and deck; finished "
              "cells are kept and make continues from them on the next run ({})", rc, mk);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  logInfo(fmt::format("char: {} cells in {:.1f} s", cellsTotal, wall));
  return targets;
}

namespace {

// A configuration data/unproven.md lists is refused before anything is simulated.
void runChar(const CharCommand& o) {
  Kit kit = openChosenKit();
  const std::string list = defaultUnprovenPath();
  const auto rows = readUnproven(list);
  const auto libs = selectLibraries(kit, o.libs);
  findTwins(libs, readCellList(o.cells));   // a misspelt cell is named before the refusal
  for (const auto* lib : libs)
    refuseUnproven(unprovenRowsFor(rows, lib->name, o.corner.netlist, kit.devices.models, kit.devices.stress,
                                   o.corner.process, o.corner.temp, resolveVdd(o.corner, *lib)),
                   list);
  for (const auto& t : runCharacterisation(o)) std::cout << t << "\n";
}

} // namespace

void setupCharCommand(CLI::App& app, std::function<void()>& action) {
  static CharCommand o;
  auto* cmd = app.add_subcommand("char", "NLDM Liberty of the listed cells at a new corner (make runs one job per cell)");
  cmd->add_option("--libs", o.libs, "libraries, comma-separated")->capture_default_str();
  cmd->add_option("--cells", o.cells, "cell list file")->capture_default_str();
  addCornerOptions(cmd, o.corner);
  addNetlistOption(cmd, o.corner.netlist);
  cmd->add_flag("--liberate-style", o.liberateStyle, "20/80 % slews, 50 % delays, slews 6 ps to 0.3 ns");
  cmd->add_option("--target", o.target, "adaptive grid: allowed miss of interpolation at its check points")
      ->capture_default_str();
  cmd->add_option("--index-from", o.indexFrom, "simulate each cell at the index points of the shipped tables of "
                  "this corner (e.g. tt_025C_1v80) instead of an adaptive grid");
  cmd->add_option("--max-points", o.maxPoints, "adaptive grid: most index points per axis")->capture_default_str()
      ->check(CLI::Range(3, static_cast<int>(kMaxIndexPoints)));
  addCommonSimOptions(cmd);
  cmd->callback([&action] { action = [] { runChar(o); }; });

  auto* cell = app.add_subcommand("char-cell", "one cell of a `char` run (called by its Makefile)");
  cell->add_option("--corner", o.cornerFile, "corner.json written by char")->required();
  cell->add_option("--cell", o.cell, "full cell name")->required();
  cell->add_option("--fragment", o.fragment, "Liberty fragment to write")->required();
  addCommonSimOptions(cell);
  cell->callback([&action] { action = [] { runCharCell(o); }; });
}

} // namespace obleff
