// obleff check: proves what obleff writes, afresh, on a fixed sample. It runs mep, char and
// effort (as the user would, through this binary, with a user's defaults), then checks in three
// layers (shipped corners against the shipped tables; the new corner against direct transistor
// runs of the check's own; the effort fit against held-out runs), the MEP bench's charge, and
// the consumers (OpenSTA, Yosys). A check outside its bound fails, unless data/unproven.md lists
// it (a listed miss: char refuses that configuration, and check measures it here). Planted
// faults are patches on a copy of the sources (tests/faults/, scripts/faults.sh): the product
// has none. Writes a Markdown report with text histograms and gnuplot PNGs.
#include "cli/commands.hpp"
#include "cli/char_run.hpp"
#include "cli/corner_choice.hpp"
#include "char/effort_runs.hpp"
#include "char/energy.hpp"
#include "char/levels.hpp"
#include "fit/mep.hpp"
#include "kit/corner.hpp"
#include "kit/extraction.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"
#include "verify/accuracy.hpp"
#include "verify/bounds.hpp"
#include "verify/consumers.hpp"
#include "verify/limits.hpp"
#include "verify/layer1.hpp"
#include "verify/path_check.hpp"
#include "verify/playback.hpp"
#include "verify/plot.hpp"
#include "verify/unproven.hpp"

#include <algorithm>
#include <chrono>
#include <functional>
#include <filesystem>
#include <iostream>
#include <sstream>

namespace obleff {

namespace {
namespace fs = std::filesystem;

struct CheckCommand {
  std::string libs = "hd,hdll", sample = std::string(OBLEFF_SOURCE_DIR) + "/tests/cases/check_sample.txt";
  std::string mapSample;     // the cells Yosys maps onto (ABC needs a buffer and an AND-type gate)
  std::string shipped = "tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95";
  // The new corner; --vdd mep runs `obleff mep` first. The check's own folder is its --out:
  // mep, char and effort write there, never over the results a user stored under results/
  // (a later `char --vdd mep` would silently move: hd 0.210 -> 0.202 V).
  CornerChoice corner = [] { CornerChoice c; c.out = "results/check"; return c; }();
  std::string shippedNetlists = "plain,extracted";   // layer 1 runs each kind
  std::string layers = "mep,1,2,3";   // which layers to run (and the models they need)
  int offGridPoints = 6;
  double target = kDefaultGridTarget;   // the new corner's grid target: char's own default
  // The configurations not proven: their misses are listed, not failed (verify/unproven.hpp).
  std::string unproven = defaultUnprovenPath();
  bool listBounds = false;
  std::string joinLayer1;   // layer1.csv files to join into one page (and nothing run)
};

std::string pct(double x) { return fmt::format("{:.2f} %", 100 * x); }

std::string histogramSection(const std::string& title, const std::vector<ErrorSample>& s,
                             const std::vector<double>& bins, const std::string& png) {
  std::string md = "### " + title + "\n\n```\n" + textHistogram(s, bins) + "```\n\n";
  md += "| kind | samples | median | p95 | worst | worst at |\n|---|---|---|---|---|---|\n";
  for (const auto& [kind, sum] : summarize(s)) {
    const ErrorSample* w = sum.worstSample;
    md += fmt::format("| {} | {} | {} | {} | {} | {} {} slew {:.3g} load {:.3g} |\n", kind, sum.count, pct(sum.median),
                      pct(sum.p95), pct(sum.worst), w->cell, w->arc, w->slew, w->load);
  }
  std::map<std::string, PlotSeries> byKind;
  for (const auto& e : s) {
    auto& ps = byKind[e.kind];
    ps.title = e.kind;
    ps.x.push_back(100 * e.error);
  }
  std::vector<PlotSeries> series;
  for (auto& [k, v] : byKind) series.push_back(v);
  if (plotHistogram(png, title, "relative error (%)", series, bins.size() > 1 ? bins[1] - bins[0] : 1))
    md += fmt::format("\n![{}]({})\n", title, fs::path(png).filename().string());
  return md + "\n";
}

void runCheck(const CheckCommand& o) {
  auto& co = commonOptions();
  auto t0 = std::chrono::steady_clock::now();
  const auto unproven = readUnproven(o.unproven);
  // Every tool the check runs, before anything is run: a missing one is error 930, never a
  // layer, a consumer check or a report picture left out.
  for (const char* tool : {"ngspice", "sta", "yosys", "iverilog", "gnuplot", "make"}) requireTool(tool);
  Kit kit = openChosenKit();
  auto libs = selectLibraries(kit, o.libs);
  auto sample = readCellList(o.sample);
  auto twins = findTwins(libs, sample);
  std::string out = o.corner.out;
  const auto mapCells = readCellList(o.mapSample.empty() ? o.sample : o.mapSample);
  const std::string& dir = out;
  fs::create_directories(dir);
  std::string common = fmt::format("--out {} --cache {} --jobs {}{}", shellQuote(out), shellQuote(co.cacheDir), co.jobs,
                                   co.devices.flags());
  bool temperatureFlag = o.corner.temp < -40 || o.corner.temp > 125;

  const auto layerList = split(o.layers, ',');
  for (const auto& l : layerList)
    if (l != "1" && l != "2" && l != "3" && l != "mep")
      fail(718, "--layers: '{}' is no layer (1 shipped corners, 2 new corner, 3 effort, mep the minimum-energy bench)", l);
  auto layerOn = [&](const char* l) { return std::count(layerList.begin(), layerList.end(), l) > 0; };
  bool layer1 = layerOn("1"), layer2 = layerOn("2"), layer3 = layerOn("3");
  bool needNewCorner = layer2 || layer3;
  // mep runs for the new corner's supply (--vdd mep), or alone for its bench's own check.
  bool runMep = o.corner.vdd == "mep" && (needNewCorner || layerOn("mep"));
  std::vector<std::string> shippedNetlists = split(o.shippedNetlists, ',');
  for (const auto& k : shippedNetlists)
    if (!isNetlistKind(k)) fail(714, "--shipped-netlists: '{}' is not plain or extracted", k);

  // 1. The models, written afresh by the commands a user runs.
  // The supply a user gets: mep's own floor, the mission set's (its default --levels-of), not the
  // sample's. With junction geometry the sample alone holds its levels down to hd 0.111 V, hdll
  // 0.120 V, a corner no user's `obleff mep` gives (the mission set's floor: hd 0.19, hdll 0.16 V).
  // mep's default supply range too (0.15..1.8 V): with 0.1..0.45 V the check never saw mep stop
  // over the range a user gets (issue 42, error 285 from 0.94 V up).
  if (runMep)
    runSubcommand(fmt::format("mep --libs {} --cell inv_1 --process {} --temp {} {}", o.libs, o.corner.process,
                              formatDouble(o.corner.temp), common));
  // A shipped corner as the corner options name it, with a netlist kind.
  auto shippedChoice = [&](const ShippedCorner& c, const std::string& kind) {
    CornerChoice cc = o.corner;
    cc.vdd = formatDouble(c.vdd);
    cc.process = c.process;
    cc.temp = c.temperature;
    cc.netlist = kind;
    return cc;
  };
  // char as a user runs it, for the libraries whose configuration is proven; those that
  // data/unproven.md lists (which the char command refuses) through the same run in this
  // process, their Liberty headers saying so: every listed configuration is measured each run.
  auto characterise = [&](const CornerChoice& cc, const std::string& cells, const std::string& indexFrom) {
    std::string proven, listed, rows;
    for (const auto* lib : libs) {
      auto r = unprovenRowsFor(unproven, lib->name, cc.netlist, kit.devices.models, kit.devices.stress, cc.process,
                               cc.temp, resolveVdd(cc, *lib));
      std::string& into = r.empty() ? proven : listed;
      into += (into.empty() ? "" : ",") + lib->name;
      for (const auto* row : r) rows += fmt::format("{}{} `{}` {}", rows.empty() ? "" : "; ", row->id, row->checkText(),
                                                  row->measured);
    }
    std::string flags = fmt::format("--vdd {} --process {} --temp {} --netlist {}", cc.vdd, cc.process,
                                    formatDouble(cc.temp), cc.netlist);
    if (!indexFrom.empty()) flags += " --index-from " + indexFrom;
    else if (o.target != kDefaultGridTarget) flags += " --target " + formatDouble(o.target);
    if (!proven.empty())
      runSubcommand(fmt::format("char --libs {} --cells {} {} {}", proven, shellQuote(cells), flags, common));
    if (!listed.empty()) {
      logInfo(fmt::format("check: char {} {} (listed in {}, refused by the char command: measured here)", listed,
                          flags, o.unproven));
      CharCommand c;
      c.libs = listed;
      c.cells = cells;
      c.corner = cc;
      c.indexFrom = indexFrom;
      c.notProven = fmt::format("{} lists {}; written by obleff check to measure it", o.unproven, rows);
      c.unprovenList = o.unproven;
      runCharacterisation(c);
    }
  };
  if (needNewCorner) characterise(o.corner, o.sample, "");
  std::vector<std::string> shippedCorners = o.shipped.empty() || !layer1 ? std::vector<std::string>{} : split(o.shipped, ',');
  // Each shipped corner paired with its model section, temperature and supply by its name.
  std::vector<ShippedCorner> shipped;
  for (const auto& sc : shippedCorners) {
    const ShippedCorner& c = shipped.emplace_back(shippedCornerOf(sc));
    for (const auto& kind : shippedNetlists)
      characterise(shippedChoice(c, kind), o.mapSample.empty() ? o.sample : o.mapSample, c.name);
  }
  if (layer3)
    runSubcommand(fmt::format("effort --libs {} --cells {} --vdd {} --process {} --temp {} {}", o.libs, shellQuote(o.sample),
                       o.corner.vdd, o.corner.process, formatDouble(o.corner.temp), common));

  Cache cache(co.cacheDir);
  SimContext ctx = makeSimContext(kit, cache, dir + "/decks");

  std::vector<Finding> findings;
  std::string md = fmt::format("# obleff check\n\nDevices: {}. Not proven: `{}` ({} rows: a check a row names by "
                               "its text is a listed miss, not a failure, and `char` refuses its configuration; any "
                               "other check outside its bound fails).\n\n", kit.devices.describe(), o.unproven,
                               unproven.size());
  std::map<std::string, CharacterisedCorner> newCorner;
  if (needNewCorner) {
    for (const auto* lib : libs) newCorner[lib->name] = loadCharacterisedCorner(o.corner, *lib);
    const Corner& c = newCorner.begin()->second.corner;
    md += fmt::format("New corner: process {}, temperature {} C{}, netlists plain; VDD {}. Thresholds from each library's "
                      "shipped header (slew {:.0f}-{:.0f} %, delay {:.0f} %, derate {}). Sample: `{}`; grid target {}.\n\n",
                      c.process, formatDouble(c.temperature), temperatureFlag ? " (**outside -40 to 125 C: flagged**)" : "",
                      [&] { std::string s; for (auto& [l, cc] : newCorner) s += (s.empty() ? "" : ", ") + l + " " + formatDouble(cc.corner.vdd, 4) + " V"; return s; }(),
                      100 * c.thresholds.slewLowerRise, 100 * c.thresholds.slewUpperRise, 100 * c.thresholds.inputRise,
                      c.thresholds.slewDerate, o.sample, pct(o.target));
  }

  // The MEP bench's own test of its integral: over one full output cycle the supply delivers
  // about C.VDD^2 (C by the AC probe, independent of the integral); judged at the least and the
  // greatest ratio of the sweep, so that a window that misses an edge, or counts what is not
  // switching, shows at the supply where it does most.
  if (runMep) {
    const Bound& b = boundOf(BoundId::ChargeRatio);
    md += fmt::format("## The minimum-energy bench\n\nEdyn / (C VDD^2) of `obleff mep`'s inverter over every switching "
                      "supply of its sweep (C by an AC probe at the output): {}.\n\n| library | supplies | least | at | "
                      "greatest | at |\n|---|---|---|---|---|---|\n", b.text(std::nullopt));
    for (const auto* lib : libs) {
      StoredMep m = readStoredMep(out, *lib, "inv_1", o.corner.process, o.corner.temp, o.corner.netlist);
      auto [lo, hi] = chargeRatioExtremes(m.points);
      md += fmt::format("| {} | {} | {:.3f} | {} V | {:.3f} | {} V |\n", lib->name, m.points.size(), lo->chargeRatio(),
                        formatDouble(lo->vdd, 4), hi->chargeRatio(), formatDouble(hi->vdd, 4));
      findings.push_back(judge(b, fmt::format("mep {} inv_1 Edyn/(C VDD^2), least", lib->name), lo->chargeRatio(), 0,
                               fmt::format("at {} V", formatDouble(lo->vdd, 4))));
      findings.push_back(judge(b, fmt::format("mep {} inv_1 Edyn/(C VDD^2), greatest", lib->name), hi->chargeRatio(), 0,
                               fmt::format("at {} V", formatDouble(hi->vdd, 4))));
    }
    md += "\n";
  }

  // Layer 1: shipped corners, each netlist kind, side by side; every median and drive offset
  // also as a row of <out>/layer1.csv (its result filled in once UNMET.md is read).
  std::vector<Layer1Row> layer1Rows;
  std::vector<int> layer1Finding;   // per row: its finding's index, -1 where reported
  if (!shipped.empty()) {
    md += fmt::format("## Layer 1: shipped corners against the shipped tables\n\nBounds on the raw medians: {} per "
          "table kind (delay, transition, pin capacitance, leakage_power per state, cell_leakage_power) with the "
          "kit's plain netlists (they carry no wiring capacitance); {} for cells re-extracted from their layouts "
          "with Magic, hd and hdll alike, three-state tables included. Errors "
          "relative to the shipped value, delays with a floor of 0.1 x the input slew; nothing divided out. Our tables "
          "are simulated at the shipped tables' own index points (`char --index-from`), so nothing is interpolated. "
          "Every median and drive offset below is also a row of `layer1.csv`.\n\n",
          boundOf(BoundId::ShippedMedianPlain).text(std::nullopt), boundOf(BoundId::ShippedMedianExtracted).text(std::nullopt));
    std::string sideBySide = "### Plain and extracted side by side (medians; worst in brackets)\n\n| library | corner | "
                             "kind |";
    for (const auto& k : shippedNetlists) sideBySide += " " + k + " |";
    sideBySide += "\n|---|---|---|";
    for (size_t k = 0; k < shippedNetlists.size(); ++k) sideBySide += "---|";
    sideBySide += "\n";
    std::string histograms, driveLines, leakageLines;
    for (const auto& sc : shipped)
      for (const auto* lib : libs) {
        std::string shippedPath = lib->shippedLibertyPath(sc.name);
        LibertyFile sf = readLibertyFile(shippedPath);
        LibertyLibrary sm = libraryModel(sf.library, shippedPath);
        // The shipped tables' own split of a pin's capacitance: (rise - fall) / fall, median
        // over the sample's input pins. Our rise and fall are the charge of a settled edge
        // each, equal by charge conservation (within 0.1 %); the shipped ones are not, so our
        // fall_capacitance cannot come closer than that split.
        double split = 0;
        {
          std::vector<double> v;
          for (const auto& t : twins) {
            const LibertyCell* c = findCell(sm, t.cellByLib.at(lib->name));
            if (!c) continue;
            for (const auto& p : c->pins)
              if (p.direction == "input" && p.riseCapacitance && p.fallCapacitance)
                v.push_back((*p.riseCapacitance - *p.fallCapacitance) / *p.fallCapacitance);
          }
          if (!v.empty()) {
            std::sort(v.begin(), v.end());
            split = std::max(0.0, v[v.size() / 2]);
          }
        }
        // Per netlist kind: the raw errors and the drive ratios (ours / shipped slope of delay
        // against load, per arc and edge).
        std::map<std::string, std::map<std::string, ErrorSummary>> byNetlist;
        std::vector<std::vector<ErrorSample>> keep;   // summaries point into these
        for (const auto& kind : shippedNetlists) {
          CharacterisedCorner ours = loadCharacterisedCorner(shippedChoice(sc, kind), *lib);
          std::vector<ErrorSample> all, drives;
          std::vector<std::string> noLeakage;   // cells the shipped library gives no leakage state
          for (const auto& oc : ours.model.cells) {
            const LibertyCell* s = findCell(sm, oc.name);
            if (!s)
              fail(755, "check: layer 1: {} is in our {} but not in the shipped {}: name only cells the kit ships in "
                        "the sample ({})", oc.name, ours.path, shippedPath, o.mapSample.empty() ? o.sample : o.mapSample);
            std::vector<ErrorSample> e;
            // The kit's hdll ss_n40C_1v44 states no leakage for 290 of its 324 cells
            // (cell_leakage_power 0): nothing to judge ours by, which fails as a check of its own.
            if (s->leakage.empty()) noLeakage.push_back(oc.name.substr(lib->cellPrefix.size()));
            try {
              e = compareWithShipped(oc, *s, !s->leakage.empty());
            } catch (const Error& err) {
              // The same error, naming the two libraries it could not compare.
              throw Error(err.id(), fmt::format("layer 1 {} {} {}: {} against {}: {}", lib->name, sc.name, kind,
                                                ours.path, shippedPath, err.what()));
            }
            all.insert(all.end(), e.begin(), e.end());
            auto d = driveRatios(oc, *s);
            drives.insert(drives.end(), d.begin(), d.end());
          }
          if (!noLeakage.empty()) {
            std::string cells;
            for (const auto& c : noLeakage) cells += (cells.empty() ? "" : ", ") + c;
            findings.push_back({fmt::format("layer 1 {} {} {} leakage_power: a reference", lib->name, sc.name, kind), false,
                                "every sample cell has leakage_power states in the kit's table",
                                fmt::format("none for {} of {} ({}; {})", noLeakage.size(), ours.model.cells.size(), cells,
                                            shippedPath)});
          }
          histograms += histogramSection(lib->name + " " + sc.name + " " + kind, all, {5, 10, 15, 20, 25, 50, 100},
                                         dir + "/shipped_" + lib->name + "_" + sc.name + "_" + kind + ".png");
          keep.push_back(all);
          byNetlist[kind] = summarize(keep.back());
          // Leakage's direction, which the judged |error| drops: ours above the shipped or below.
          const auto sign = signedMedians(all);
          for (const char* k : {"leakage_power", "cell_leakage_power"})
            if (sign.count(k))
              leakageLines += fmt::format("| {} | {} | {} | {} | {} | {} |\n", lib->name, sc.name, kind, k,
                                          pct(byNetlist[kind].at(k).median), pct(sign.at(k)));
          const Layer1Row base{lib->name, sc.name, kind, kit.devices.models, kit.devices.stress ? "on" : "off", "", 0, 0,
                               std::nullopt, "reported"};
          // Every kind is bounded, in every library: src/verify/bounds.cpp (docs/check.md).
          for (const auto& [k, sum] : byNetlist[kind]) {
            if (k == "all") continue;
            Layer1Row row = base;
            row.kind = k;
            row.median = sum.median;
            row.worst = sum.worst;
            int at = -1;
            {
              const Bound& b = layer1Bound(k, kind);
              double ref = b.id == BoundId::ShippedMedianExtractedFallCapacitance ? split : 0;
              row.bound = b.upper(ref);
              at = static_cast<int>(findings.size());
              findings.push_back(judge(b, fmt::format("layer 1 {} {} {} {}", lib->name, sc.name, kind, k), sum.median, ref));
            }
            layer1Rows.push_back(row);
            layer1Finding.push_back(at);
          }
          // The drive offset of each edge: one number, reported.
          for (const auto& d : driveOffsets(drives)) {
            driveLines += fmt::format("| {} | {} | {} | {} | {:.3f} | {:.3f}..{:.3f} | {} |\n", lib->name, sc.name, kind,
                                      d.edge, d.median, d.low, d.high, d.arcs);
            Layer1Row row = base;
            row.kind = "drive_" + d.edge;
            row.median = d.median;
            row.worst = d.farthest;
            layer1Rows.push_back(row);
            layer1Finding.push_back(-1);
          }
          if (kind == shippedNetlists.front())
            for (auto& f : consumersAccept(ours.path, lib->cellPrefix, dir + "/consumers_" + lib->name + "_" + sc.name,
                                           mapCells))
              findings.push_back(f);
          // The file as written: its output pins' limits against its own tables, its header against the kit's.
          for (auto& f : writtenLimitsFindings(ours.path, readLibertyHeader(sf.library, lib->name, shippedPath),
                                               fmt::format("layer 1 {} {} {} written", lib->name, sc.name, kind)))
            findings.push_back(f);
        }
        for (const auto& [k, sum] : byNetlist.begin()->second) {
          sideBySide += fmt::format("| {} | {} | {} |", lib->name, sc.name, k);
          for (const auto& kind : shippedNetlists) {
            auto it = byNetlist[kind].find(k);
            sideBySide += it == byNetlist[kind].end() ? " - |"
                                                      : fmt::format(" {} ({}) |", pct(it->second.median), pct(it->second.worst));
          }
          sideBySide += "\n";
        }
      }
    md += sideBySide + "\nEvery kind is judged, three-state tables too (`three_state_disable` is timed to the output "
          "leaving the pulled level by 10 % of VDD, docs/char.md; where that misses, data/unproven.md lists it). "
          "Extracted `fall_capacitance`: our rise and fall capacitances are the charges of settled "
          "edges, equal by charge conservation, while the shipped fall is below the shipped rise by the split named in its "
          "row; its bound is 10 % plus that measured split.\n\n";
    md += "### Drive offset: ours against the shipped tables (model generation)\n\nThe slope of each arc's delay "
          "against load (its output's drive resistance) at the shipped middle slew, ours / shipped, per edge: the median "
          "over the arcs, one number (a ratio above 1 is a weaker device). Parasitics move a delay's intercept, not this "
          "slope; extraction changes it only through each device's own stress parameters (sa/sb from the layout, "
          "against the CDL's one constant). The shipped tables were made with device models the kit does not ship "
          "(docs/extraction.md): this is that model-generation offset, reported, divided out of nothing.\n\n"
          "| library | corner | netlist | edge | median | range | arcs |\n|---|---|---|---|---|---|---|\n" + driveLines +
          "\n";
    md += "### Leakage: ours against the shipped, signed\n\nEach shipped `leakage_power` state with ours of the same "
          "inputs (both `when`s parsed into the input assignments they hold for, not compared as text), each side in "
          "its own header's `leakage_power_unit`; `cell_leakage_power` apart. The judged median is of |ours - shipped| "
          "/ shipped; the signed median (ours - shipped) / shipped says which side is higher.\n\n| library | corner | "
          "netlist | kind | median | signed median |\n|---|---|---|---|---|---|\n" + leakageLines + "\n" + histograms;
  }

  // Layer 2: the new corner against direct runs.
  if (layer2) {
  md += fmt::format("## Layer 2: the new corner against direct transistor runs\n\nOn-grid (2 random index points per "
                    "arc): the direct run must give the table's own value, worst {} (char's convergence tolerance). "
                    "Off-grid ({} log-uniform points per arc, never within 1 % of an index): worst {} per point. "
                    "Pin capacitance: the Liberty value against these runs' input charge, beyond the spread across "
                    "the pin's sensitising states, {}; leakage per state {}. The direct runs of `cell_rise`, "
                    "`cell_fall`, `rise_transition`, `fall_transition` and pin capacitance (combinational arcs) are the "
                    "check's own reference: the kit's CDL read by `src/verify/reference_netlist.cpp` and timed by "
                    "`src/verify/reference_arc.cpp` (`templates/reference_arc.sp`), no netlist or deck code shared with "
                    "char; power, leakage and three-state arcs are rerun on char's own bench (docs/check.md).\n\n",
                    boundOf(BoundId::OnGrid).text(std::nullopt),
                    o.offGridPoints, boundOf(BoundId::OffGrid).text(std::nullopt),
                    boundOf(BoundId::PinCapacitance).text(std::nullopt), boundOf(BoundId::Leakage).text(std::nullopt));
  for (const auto* lib : libs) {
    const CharacterisedCorner& nc = newCorner.at(lib->name);
    std::vector<ErrorSample> on, off;
    for (const auto& t : twins) {
      std::string full = t.cellByLib.at(lib->name);
      const LibertyCell* c = findCell(nc.model, full);
      if (!c) fail(712, "check: {} is missing from {}", full, nc.path);
      const Subckt& net = libraryNetlist(*lib).cell(full);
      // Timing and pin capacitance against the check's own reference (the kit's CDL, its own
      // bench); power, leakage and three-state arcs against char's bench (docs/check.md).
      const ReferenceCell reference = referenceCellOf(*lib, full);
      auto a = onGridCheck(*c, net, reference, nc.corner, 2, 2026, ctx);
      auto b = offGridCheck(*c, net, reference, nc.corner, o.offGridPoints, 2027, ctx);
      on.insert(on.end(), a.begin(), a.end());
      off.insert(off.end(), b.begin(), b.end());
    }
    md += histogramSection(lib->name + " on-grid", on, {0.1, 0.2, 0.5, 1, 2, 5}, dir + "/ongrid_" + lib->name + ".png");
    md += histogramSection(lib->name + " off-grid", off, {0.5, 1, 2, 3, 4, 5, 10}, dir + "/offgrid_" + lib->name + ".png");
    for (const auto& [kind, sum] : summarize(on))
      if (kind != "all")
        findings.push_back(judge(layer2Bound(kind, true), fmt::format("layer 2 {} on-grid {}", lib->name, kind),
                                 sum.worst, 0, sum.worstSample->cell + " " + sum.worstSample->arc));
    for (const auto& [kind, sum] : summarize(off))
      if (kind != "all")
        findings.push_back(judge(layer2Bound(kind, false), fmt::format("layer 2 {} off-grid {}", lib->name, kind),
                                 sum.worst, 0, sum.worstSample->cell + " " + sum.worstSample->arc));
    // The new corner's Liberty holds the sample's cells (the map sample may add cells only the
    // shipped corners are characterised for).
    for (auto& f : consumersAccept(nc.path, lib->cellPrefix, dir + "/consumers_" + lib->name + "_new", sample))
      findings.push_back(f);
    // The file as written: its output pins' limits against its own tables, its header against the
    // kit's (the shipped tt_025C_1v80 header: the kit's corners share their thresholds).
    {
      const std::string shippedPath = lib->shippedLibertyPath("tt_025C_1v80");
      for (auto& f : writtenLimitsFindings(nc.path, readLibertyHeader(readLibertyFile(shippedPath).library, lib->name,
                                                                      shippedPath),
                                           fmt::format("layer 2 {} written", lib->name)))
        findings.push_back(f);
    }
    // The timed path: one stage per fan-out of PathSpec, cycling through the sample's
    // combinational cells.
    const PathSpec pathSpec;
    std::vector<std::string> combinational;
    for (const auto& t : twins)
      if (!recogniseFunction(libraryNetlist(*lib).cell(t.cellByLib.at(lib->name))).threeState())
        combinational.push_back(t.cellByLib.at(lib->name));
    TimedPath tp = timePath(*lib, nc.path, nc.model, nc.corner, pathStages(combinational, pathSpec), pathSpec,
                            dir + "/path_" + lib->name, ctx);
    double eRise = std::abs(tp.staRise - tp.spiceRise) / tp.spiceRise;
    double eFall = std::abs(tp.staFall - tp.spiceFall) / tp.spiceFall;
    double eSdf = std::max(std::abs(tp.sdfRise / tp.staRise - 1), std::abs(tp.sdfFall / tp.staFall - 1));
    md += fmt::format("### {} timed path\n\n{} (input slew {:.4g} s, output load {:.4g} F, wires {} ohm per branch and "
                      "{:.3g} fF per net in `chain.spef`)\n\n| input edge | OpenSTA | OpenSTA after its SDF | ngspice | "
                      "error |\n|---|---|---|---|---|\n| rise | {:.5g} s | {:.5g} s | {:.5g} s | {} |\n| fall | {:.5g} s | "
                      "{:.5g} s | {:.5g} s | {} |\n\n", lib->name, tp.description, tp.inputSlew, tp.outputLoad, pathSpec.wireRes,
                      pathSpec.wireCap * 1e15, tp.staRise, tp.sdfRise, tp.spiceRise, pct(eRise), tp.staFall, tp.sdfFall,
                      tp.spiceFall, pct(eFall));
    findings.push_back(judge(boundOf(BoundId::Path), fmt::format("layer 2 {} timed path, input rising", lib->name), eRise));
    findings.push_back(judge(boundOf(BoundId::Path), fmt::format("layer 2 {} timed path, input falling", lib->name), eFall));
    findings.push_back(judge(boundOf(BoundId::Sdf), fmt::format("layer 2 {} path after OpenSTA's own SDF", lib->name), eSdf));
    double ePower = std::abs(tp.staEnergy() - tp.spiceEnergy) / tp.spiceEnergy;
    md += fmt::format("Power of the same chain, input toggling once per {:.4g} s (OpenSTA: activity 1, duty 0.5): "
                      "OpenSTA internal {:.4g} W, switching {:.4g} W, leakage {:.4g} W; energy per input cycle "
                      "OpenSTA {:.5g} J, ngspice {:.5g} J: {}.\n\n", tp.halfCycle, tp.staInternal, tp.staSwitching,
                      tp.staLeakage, tp.staEnergy(), tp.spiceEnergy, pct(ePower));
    findings.push_back(judge(boundOf(BoundId::ChainPower),
                             fmt::format("layer 2 {} chain power (OpenSTA report_power against ngspice)", lib->name), ePower));
    findings.push_back({fmt::format("OpenSTA reads {}, chain.spef and chain.sdf", fs::path(nc.path).filename().string()),
                        tp.staComplaints.empty(), kNoComplaint, tp.staComplaints.empty() ? "none" : tp.staComplaints.front()});
    // A second chain: twelve inv_1 at fan-out 4 (issue 45: one fixed chain of mixed cells hid
    // an error that adds up stage by stage).
    const PathSpec fo4 = fo4InverterChain();
    TimedPath tf = timePath(*lib, nc.path, nc.model, nc.corner, pathStages({lib->fullCellName("inv_1")}, fo4), fo4,
                            dir + "/path_fo4_" + lib->name, ctx);
    double fRise = std::abs(tf.staRise - tf.spiceRise) / tf.spiceRise;
    double fFall = std::abs(tf.staFall - tf.spiceFall) / tf.spiceFall;
    md += fmt::format("### {} timed path, twelve inv_1 at fan-out 4\n\n{} (input slew {:.4g} s, output load {:.4g} F, "
                      "the same wires)\n\n| input edge | OpenSTA | ngspice | error |\n|---|---|---|---|\n| rise | {:.5g} s | "
                      "{:.5g} s | {} |\n| fall | {:.5g} s | {:.5g} s | {} |\n\n", lib->name, tf.description, tf.inputSlew,
                      tf.outputLoad, tf.staRise, tf.spiceRise, pct(fRise), tf.staFall, tf.spiceFall, pct(fFall));
    findings.push_back(judge(boundOf(BoundId::Path),
                             fmt::format("layer 2 {} timed path of twelve inv_1 at fan-out 4, input rising", lib->name), fRise));
    findings.push_back(judge(boundOf(BoundId::Path),
                             fmt::format("layer 2 {} timed path of twelve inv_1 at fan-out 4, input falling", lib->name), fFall));
    findings.push_back({fmt::format("OpenSTA reads {} and the fan-out-4 chain's netlist and SPEF", fs::path(nc.path).filename().string()),
                        tf.staComplaints.empty(), kNoComplaint, tf.staComplaints.empty() ? "none" : tf.staComplaints.front()});
    // Chains through each state of every input with several (issue 49: OpenSTA on its own hands on
    // the slowest state's slew; tcl/sta_when_constants.tcl is how the Liberty is to be read).
    const std::vector<StateChain> chains = stateChains(*lib, combinational);
    md += fmt::format("### {} timed paths through one state of an input with several `when` groups\n\nEach chain: {}. "
                      "OpenSTA after `tcl/sta_when_constants.tcl` (judged) and on its own (OpenSTA 3.1.0 takes the "
                      "slowest state's output slew; shown, not judged: README, \"Reading the Liberty with OpenSTA\").\n\n"
                      "| chain | input edge | OpenSTA | ngspice | error | OpenSTA on its own | its error | groups disabled |\n"
                      "|---|---|---|---|---|---|---|---|\n", lib->name,
                      "inv_1 (fo2), the cell in one state (fo2), inv_1 (fo2), the cell in that state, inv_1; the "
                      "state's side inputs tied to 1'b0 / 1'b1 in the Verilog and to the rails in the deck; the same "
                      "wires, input slew and load as the first chain");
    // As with three-state kinds, a sample without such an input has nothing to time here; the
    // report says so (the landing sample holds none: UNMET.md, U40).
    if (chains.empty())
      md += "| none: no combinational cell of the sample has an input with several sensitising states | | | | | | | |\n";
    for (size_t k = 0; k < chains.size(); ++k) {
      const StateChain& c = chains[k];
      TimedPath ts = timePath(*lib, nc.path, nc.model, nc.corner, c.stages, c.spec,
                              fmt::format("{}/path_when_{}_{}", dir, lib->name, k + 1), ctx);
      const std::string name = c.cell.substr(lib->cellPrefix.size()) + " " + c.arc;
      for (bool rise : {true, false}) {
        double sta = rise ? ts.staRise : ts.staFall, spice = rise ? ts.spiceRise : ts.spiceFall;
        double plain = rise ? ts.plainRise : ts.plainFall;
        double e = std::abs(sta - spice) / spice, ePlain = std::abs(plain - spice) / spice;
        md += fmt::format("| {} | {} | {:.5g} s | {:.5g} s | {} | {:.5g} s | {} | {} |\n", ts.description,
                          rise ? "rise" : "fall", sta, spice, pct(e), plain, pct(ePlain), ts.whenDisabled);
        findings.push_back(judge(boundOf(BoundId::Path), fmt::format("layer 2 {} timed path through {}, input {}",
                                                                     lib->name, name, rise ? "rising" : "falling"), e));
      }
      // The other states' groups of both stages in the state were disabled: with none disabled the
      // chain would be timed as OpenSTA times it on its own.
      findings.push_back({fmt::format("layer 2 {} timed path through {}: the other states' groups disabled", lib->name, name),
                          ts.whenDisabled >= 2 * c.otherStates, fmt::format(">= {} timing edges", 2 * c.otherStates),
                          std::to_string(ts.whenDisabled)});
      findings.push_back({fmt::format("OpenSTA reads {} and the chain through {}", fs::path(nc.path).filename().string(), name),
                          ts.staComplaints.empty(), kNoComplaint, ts.staComplaints.empty() ? "none" : ts.staComplaints.front()});
    }
    md += "\n";
  }

  }

  // Layer 3: the effort fit, played back against held-out runs (effort's own CSV).
  if (layer3) {
  const Bound& playback = boundOf(BoundId::EffortPlayback);
  md += fmt::format("## Layer 3: logical effort played back at held-out loads\n\nBound, one figure for every arc and edge, "
                    "single-stage and multi-stage alike: {} {}, the specification's figure on points no fit saw "
                    "(docs/effort.md); the fit residual is shown beside, not used.\n\n| library | cell | arc | edge | g | p | fit residual | "
                    "held-out worst | bound |\n|---|---|---|---|---|---|---|---|---|\n", playback.statistic,
                    playback.text(std::nullopt));
  {
    std::string tags;
    for (const auto* lib : libs) {
      const Corner& c = newCorner.at(lib->name).corner;
      tags += (tags.empty() ? "" : "__") + charTag(*lib, c.process, c.temperature, c.vdd);
    }
    // effort's CSV, read by its column names; the bound from the table, not from the CSV.
    std::string csvPath = out + "/effort/" + tags + ".csv";
    for (const auto& r : readPlaybackRows(csvPath)) {
      md += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", r.library, r.cell, r.arc, r.edge, r.g, r.p,
                        pct(r.fitResidual), pct(r.heldOutWorst), playback.show(playback.upper()));
      findings.push_back(judge(playback, fmt::format("layer 3 {} {} {} {} held-out", r.library, r.cell, r.arc, r.edge),
                               r.heldOutWorst));
    }
    md += "\n";
  }
  }

  // Every listed configuration this run covers is measured: a row whose check no finding
  // names fails (a list that no longer matches the check's words would excuse nothing).
  for (const auto& r : unproven) {
    auto lib = std::find_if(libs.begin(), libs.end(), [&](const CellLibrary* l) { return l->name == r.library; });
    bool covered = r.models == kit.devices.models && r.stress == kit.devices.stress && lib != libs.end();
    if (r.isNewCorner())
      covered = covered && layer2 && !unprovenRowsFor({r}, r.library, o.corner.netlist, r.models, r.stress,
                                                     o.corner.process, o.corner.temp, resolveVdd(o.corner, **lib)).empty();
    else
      covered = covered && std::count(shippedCorners.begin(), shippedCorners.end(), r.corner) &&
                std::count(shippedNetlists.begin(), shippedNetlists.end(), r.netlist);
    if (covered && std::none_of(findings.begin(), findings.end(), [&](const Finding& f) { return f.what == r.checkText(); }))
      findings.push_back({fmt::format("{} row {} `{}` measured", o.unproven, r.id, r.checkText()), false,
                          "a finding of this run with the row's text", "none: the row names no check of this run"});
  }

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  // A check data/unproven.md lists is a listed miss, not a failure; a listed one that passes gets a note.
  const auto listed = listedBy(findings, unproven);
  const CheckTally tl = tally(findings, listed);
  // Every bound and every value from the one table (src/verify/bounds.cpp).
  md += "## Checks\n\n| check | bound | value | result |\n|---|---|---|---|\n";
  for (size_t i = 0; i < findings.size(); ++i)
    md += fmt::format("| {} | {} | {} | {} |\n", findings[i].what, findings[i].bound, findings[i].value,
                      resultText(findings[i], listed[i]));
  if (!tl.metNotes.empty()) {
    md += "\n## Notes\n\n";
    for (const auto& n : tl.metNotes) md += "- " + n + "\n";
  }
  md += "\n## Bounds\n\nThe one table every check above reads (src/verify/bounds.cpp).\n\n" + boundTableMarkdown();
  md += fmt::format("\nRun: {:.0f} s wall on {} jobs.\n", wall, co.jobs);
  for (size_t i = 0; i < layer1Rows.size(); ++i)
    if (layer1Finding[i] >= 0) layer1Rows[i].result = resultWord(findings[layer1Finding[i]], listed[layer1Finding[i]]);
  if (!layer1Rows.empty()) writeLayer1Csv(dir + "/layer1.csv", layer1Rows);
  writeFileAtomic(dir + "/report.md", md);
  std::cout << md;
  // The closing lines CI reads: every check counts once.
  std::cout << "\ncheck: " << tl.line() << "\n";
  for (const auto& n : tl.metNotes) std::cout << "check: " << n << "\n";
  std::cout << std::flush;
  if (tl.failed)
    fail(713, "check: {} check(s) outside their bounds and not listed in {}; see {}/report.md", tl.failed, o.unproven,
         dir);
}

} // namespace

void setupCheckCommand(CLI::App& app, std::function<void()>& action) {
  static CheckCommand o;
  auto* cmd = app.add_subcommand("check", "prove what obleff writes: shipped corners, new corner, effort, the MEP bench, consumers");
  cmd->add_option("--libs", o.libs, "libraries, comma-separated")->capture_default_str();
  cmd->add_option("--sample", o.sample, "cell list of the fixed sample")->capture_default_str();
  cmd->add_option("--map-sample", o.mapSample, "cells for the shipped corners and the Yosys map (default: the sample)");
  cmd->add_option("--shipped", o.shipped, "shipped corners to compare with (comma-separated, empty for none)")
      ->capture_default_str();
  cmd->add_option("--shipped-netlists", o.shippedNetlists, "netlist kinds compared at the shipped corners")
      ->capture_default_str();
  cmd->add_option("--layers", o.layers, "layers to run: mep the minimum-energy bench, 1 shipped corners, 2 new corner, 3 effort (e.g. 1 or mep,1,2,3)")
      ->capture_default_str();
  cmd->add_option("--target", o.target, "grid target of char at the new corner (allowed miss at a check point)")
      ->capture_default_str();
  cmd->add_option("--off-grid-points", o.offGridPoints, "random off-grid points per arc")->capture_default_str();
  addCornerOptions(cmd, o.corner);
  addCommonSimOptions(cmd);
  cmd->add_option("--unproven", o.unproven, "the configurations not proven: a check a row names is a listed miss")
      ->capture_default_str();
  cmd->add_flag("--list-bounds", o.listBounds, "print the bounds every check is judged by (Markdown) and exit");
  cmd->add_option("--join-layer1", o.joinLayer1,
                  "layer1.csv files of several checks (comma-separated): print them as one Markdown page and exit");
  cmd->callback([&action] {
    action = [] {
      if (o.listBounds) std::cout << boundTableMarkdown();
      else if (!o.joinLayer1.empty()) std::cout << layer1ModelsMarkdown(readLayer1Csvs(split(o.joinLayer1, ',')));
      else runCheck(o);
    };
  });
}

} // namespace obleff
