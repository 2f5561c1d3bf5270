// obleff effort: every characterised arc in logical-effort terms (g, p, tau), hd and hdll
// twin by twin, at the corner `char` wrote. Cin comes from that Liberty (one source of truth).
#include "cli/commands.hpp"
#include "cli/corner_choice.hpp"
#include "char/effort_runs.hpp"
#include "kit/kit.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"

#include <chrono>
#include <filesystem>
#include <iostream>

namespace obleff {

namespace {
namespace fs = std::filesystem;

struct EffortCommand {
  std::string libs = "hd,hdll", cells, refLoad = "20f";
  CornerChoice corner;
};

double parseRefLoad(const std::string& s) {
  auto v = parseQuantity(s, "F");
  if (!v) fail(620, "--ref-load '{}': give a capacitance with its unit, e.g. 20f or 20fF", s);
  if (!(*v > 0)) fail(620, "--ref-load '{}': the reference load must be positive", s);
  return *v;
}

std::string pct(double x) { return fmt::format("{:.2f} %", 100 * x); }

} // namespace

namespace {

void runEffort(const EffortCommand& o) {
  auto& co = commonOptions();
  double refLoad = parseRefLoad(o.refLoad);
  Kit kit = openChosenKit();
  auto libs = selectLibraries(kit, o.libs);
  std::vector<CharacterisedCorner> corners;
  for (const auto* lib : libs) corners.push_back(loadCharacterisedCorner(o.corner, *lib));
  // Cells: the list given, else every cell of the first library's Liberty.
  std::vector<std::string> shortNames;
  if (!o.cells.empty()) {
    shortNames = readCellList(o.cells);
  } else {
    for (const auto& c : corners[0].model.cells)
      if (startsWith(c.name, libs[0]->cellPrefix)) shortNames.push_back(c.name.substr(libs[0]->cellPrefix.size()));
  }
  auto twins = findTwins(libs, shortNames);
  Cache cache(co.cacheDir);
  auto t0 = std::chrono::steady_clock::now();
  std::vector<LibraryEffort> results;
  std::string tags;
  for (size_t k = 0; k < libs.size(); ++k) {
    SimContext ctx = makeSimContext(kit, cache, o.corner.out + "/effort/decks");
    EffortRequest r;
    r.library = libs[k];
    r.liberty = &corners[k].model;
    r.corner = corners[k].corner;
    r.refLoad = refLoad;
    for (const auto& t : twins) r.cells.push_back(t.cellByLib.at(libs[k]->name));
    results.push_back(measureLibraryEffort(r, ctx));
    tags += (tags.empty() ? "" : "__") + charTag(*libs[k], r.corner.process, r.corner.temperature, r.corner.vdd);
  }
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  // CSV: one row per library, arc and edge.
  std::string csv = "library,cell,arc,edge,g,p,tau_s,fit_residual,heldout_worst,heldout_bound,cin_liberty_F,"
                    "cin_measured_F,g_vs_inverter_edge,g_theory\n";
  std::vector<std::string> problems;
  // The bounds every figure here is judged by (src/verify/bounds.cpp).
  const Bound& playback = boundOf(BoundId::EffortPlayback);
  const Bound& textbook = boundOf(BoundId::EffortTextbook);
  const Bound& pinCap = boundOf(BoundId::PinCapacitance);
  for (const auto& L : results)
    for (const auto& a : L.arcs) {
      const EffortTerms* e3[3] = {&a.rise, &a.fall, &a.average};
      const char* names[3] = {"rise", "fall", "average"};
      for (int k = 0; k < 3; ++k) {
        double gVs = k == 0 ? a.gRiseVsInverter : k == 1 ? a.gFallVsInverter : a.average.g;
        std::string theory = !a.theory ? "" : k == 0 ? formatDouble(a.theory->rise, 4)
                                         : k == 1 ? formatDouble(a.theory->fall, 4) : formatDouble(a.gAverageTheory, 4);
        csv += fmt::format("{},{},{},{},{:.5g},{:.5g},{:.5g},{:.5g},{:.5g},{:.5g},{:.5g},{:.5g},{:.5g},{}\n",
                           L.library, a.curve.cell, a.curve.arc, names[k], e3[k]->g, e3[k]->p, e3[k]->tau,
                           e3[k]->fitResidual, e3[k]->heldOutWorst, playback.upper(), a.curve.cin,
                           a.curve.cinMeasured, gVs, theory);
        if (!playback.passes(e3[k]->heldOutWorst))
          problems.push_back(fmt::format("{} {} {}: held-out playback misses by {} (bound {} {})", a.curve.cell,
                                         a.curve.arc, names[k], pct(e3[k]->heldOutWorst), playback.statistic,
                                         playback.text(std::nullopt)));
      }
      if (a.theory && L.corner.vdd >= textbook.fromVdd) {
        const std::pair<double, double> edges[2] = {{a.gRiseVsInverter / a.theory->rise, a.theory->stackRise},
                                                    {a.gFallVsInverter / a.theory->fall, a.theory->stackFall}};
        for (int k = 0; k < 2; ++k) {
          double perDevice = 1.0 / std::max(1, static_cast<int>(edges[k].second));
          if (!textbook.passes(edges[k].first, perDevice))
            problems.push_back(fmt::format("{} {} {}: g is {:.3f} of the textbook's, outside {} for a stack of {}",
                                           a.curve.cell, a.curve.arc, k ? "fall" : "rise", edges[k].first,
                                           textbook.text(perDevice), edges[k].second));
        }
      }
    }
  for (const auto& L : results)
    for (const auto& c : L.pins)
      if (!pinCap.passes(c.error))
        problems.push_back(fmt::format("{} pin {}: Liberty Cin {:.4g} F against {:.4g} F measured (state spread "
                                       "+-{:.3g} F): {}, bound {}", c.cell, c.pin, c.liberty, c.measuredMean,
                                       c.stateHalfSpread, pct(c.error), pinCap.text(std::nullopt)));

  // The twin-by-twin table.
  std::string md = "# Logical effort, twin by twin\n\nDevices: " + kit.devices.describe() + ".\n\n";
  md += fmt::format("Reference load {:.3g} fF. d = tau (g h + p), h = Cout / Cin, Cin from the characterised Liberty. "
                    "tau and p_inv from each library's inv_1 (g = 1 on the average edge). Each stage is driven by the "
                    "slew its library's inv_1 produces at the same h when driven by that slew itself (a chain of like "
                    "stages). Training h: 1, 2, 4, 6, 8 and the reference load; held out: 1.5, 3, 5, 7.\n\n",
                    refLoad * 1e15);
  md += "| library | corner | tau | p_inv | FO4 (direct run) | FO4 (model) |\n|---|---|---|---|---|---|\n";
  for (const auto& L : results)
    md += fmt::format("| {} | {} {:.4g} V {} C | {:.4g} s | {:.3f} | {:.4g} s | {:.4g} s |\n", L.library,
                      L.corner.process, L.corner.vdd, formatDouble(L.corner.temperature), L.tau, L.pInverter, L.fo4,
                      L.tau * (4 + L.pInverter));
  md += "\n| cell | arc | edge |";
  for (const auto& L : results) md += fmt::format(" {0} g | {0} p | {0} fit / held-out (bound) |", L.library);
  if (results.size() == 2) md += fmt::format(" g {1}/{0} | p {1}/{0} | tau {1}/{0} |", results[0].library, results[1].library);
  md += "\n|---|---|---|";
  for (size_t k = 0; k < results.size(); ++k) md += "---|---|---|";
  if (results.size() == 2) md += "---|---|---|";
  md += "\n";
  for (size_t t = 0; t < twins.size(); ++t) {
    for (size_t a = 0; a < results[0].arcs.size(); ++a) {
      const auto& first = results[0].arcs[a];
      if (first.curve.cell != twins[t].cellByLib.at(results[0].library)) continue;
      for (int k = 0; k < 3; ++k) {
        const char* names[3] = {"rise", "fall", "average"};
        md += fmt::format("| {} | {} | {} |", twins[t].requested, first.curve.arc, names[k]);
        std::vector<const EffortTerms*> per;
        for (const auto& L : results) {
          const EffortArcResult* m = nullptr;
          for (const auto& x : L.arcs)
            if (x.curve.cell == twins[t].cellByLib.at(L.library) && x.curve.arc == first.curve.arc) m = &x;
          if (!m) { md += " – | – | – |"; per.push_back(nullptr); continue; }
          const EffortTerms& e = k == 0 ? m->rise : k == 1 ? m->fall : m->average;
          per.push_back(&e);
          md += fmt::format(" {:.3f} | {:.3f} | {} / {} ({}) |", e.g, e.p, pct(e.fitResidual), pct(e.heldOutWorst),
                            pct(playback.upper()));
        }
        if (results.size() == 2) {
          if (per[0] && per[1])
            md += fmt::format(" {:.3f} | {:.3f} | {:.3f} |", per[1]->g / per[0]->g, per[1]->p / per[0]->p,
                              per[1]->tau / per[0]->tau);
          else
            md += " – | – | – |";
        }
        md += "\n";
      }
    }
  }
  md += fmt::format(
      "\n## Against the textbook (single-stage arcs)\n\nPer edge, g against inv_1's same edge; theory: gate area of "
      "the pin against inv_1's, times the conducting network's resistance (W/L per device, series and parallel) "
      "against inv_1's: the textbook (n+2)/3 and (2n+1)/3 with the cells' own widths. Band for an n-device stack: "
      "{} of the theory (fully linear devices: 1; fully velocity-saturated: 1/n), enforced from {} V up. "
      "Average: measured g on the average edge against the per-edge theory weighted by inv_1's edges.\n\n"
      "| library | cell | arc | g rise | theory (stack) | g fall | theory (stack) | g average | theory |\n"
      "|---|---|---|---|---|---|---|---|---|\n", textbook.text(std::nullopt), textbook.fromVdd);
  for (const auto& L : results)
    for (const auto& a : L.arcs)
      if (a.theory)
        md += fmt::format("| {} | {} | {} | {:.3f} | {:.3f} ({}) | {:.3f} | {:.3f} ({}) | {:.3f} | {:.3f} |\n", L.library,
                          a.curve.cell, a.curve.arc, a.gRiseVsInverter, a.theory->rise, a.theory->stackRise,
                          a.gFallVsInverter, a.theory->fall, a.theory->stackFall, a.average.g, a.gAverageTheory);
  md += "\n## Pin capacitance: Liberty against the effort runs' own charge\n\n| library | cell | pin | Liberty | "
        "measured (mean over states) | state spread | error beyond it |\n|---|---|---|---|---|---|---|\n";
  for (const auto& L : results)
    for (const auto& c : L.pins)
      md += fmt::format("| {} | {} | {} | {:.4g} fF | {:.4g} fF | +-{:.3g} fF | {} |\n", L.library, c.cell, c.pin,
                        c.liberty * 1e15, c.measuredMean * 1e15, c.stateHalfSpread * 1e15, pct(c.error));
  md += fmt::format("\nRun: {:.1f} s wall.\n", wall);
  if (!problems.empty()) {
    md += "\n## Outside tolerance\n\n";
    for (const auto& p : problems) md += "- " + p + "\n";
  }
  std::string dir = o.corner.out + "/effort";
  fs::create_directories(dir);
  writeFileAtomic(dir + "/" + tags + ".csv", csv);
  writeFileAtomic(dir + "/" + tags + ".md", md);
  std::cout << md << "\nTable: `" << dir << "/" << tags << ".csv`. Report: `" << dir << "/" << tags << ".md`.\n";
  if (!problems.empty())
    fail(622, "{} value(s) outside tolerance (listed in {}/{}.md): the fit or the Liberty's Cin cannot be trusted",
         problems.size(), dir, tags);
}

} // namespace

void setupEffortCommand(CLI::App& app, std::function<void()>& action) {
  static EffortCommand o;
  auto* cmd = app.add_subcommand("effort", "logical-effort terms g, p, tau of every characterised arc, twin by twin");
  cmd->add_option("--libs", o.libs, "libraries, comma-separated")->capture_default_str();
  cmd->add_option("--ref-load", o.refLoad, "reference load with its unit (e.g. 20f)")->capture_default_str();
  cmd->add_option("--cells", o.cells, "cell list file (default: every cell of the characterised Liberty)");
  addCornerOptions(cmd, o.corner);
  addCommonSimOptions(cmd);
  cmd->callback([&action] { action = [] { runEffort(o); }; });
}

} // namespace obleff
