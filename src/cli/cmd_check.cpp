// obleff check: proves what obleff writes, afresh, on a fixed sample. It runs mep, char and
// effort (as the user would, through this binary), then checks in three layers (shipped
// corners against the shipped tables; the new corner against direct transistor runs; the
// effort fit against held-out runs), the consumers (OpenSTA, Yosys), and with --plant all
// plants six faults on copies and requires each to be caught by a value on its own arc.
// Writes a Markdown report with text histograms and gnuplot PNGs.
#include "cli/commands.hpp"
#include "cli/corner_choice.hpp"
#include "char/effort_runs.hpp"
#include "char/energy.hpp"
#include "char/levels.hpp"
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
#include "verify/layer1.hpp"
#include "verify/path_check.hpp"
#include "verify/planted.hpp"
#include "verify/plot.hpp"
#include "verify/unmet.hpp"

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
  std::string plant;         // "all" or empty
  std::string shipped = "tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95";
  // The new corner; --vdd mep runs `obleff mep` first. The check's own folder is its --out:
  // mep, char and effort write there, never over the results a user stored under results/
  // (a later `char --vdd mep` would silently move: hd 0.210 -> 0.202 V).
  CornerChoice corner = [] { CornerChoice c; c.out = "results/check"; return c; }();
  std::string shippedNetlists = "plain,extracted";   // layer 1 runs each kind
  std::string layers = "1,2,3";   // which layers to run (and the models they need)
  int offGridPoints = 6;
  double target = 0.02;   // the new corner's grid target (char --target)
  // A failed check that a row of this file lists is unmet, not a failure (verify/unmet.hpp).
  std::string unmet = std::string(OBLEFF_SOURCE_DIR) + "/UNMET.md";
  bool listBounds = false;
  std::string joinLayer1;   // layer1.csv files to join into one page (and nothing run)
};

std::string pct(double x) { return fmt::format("{:.2f} %", 100 * x); }

// What a consumer check requires of a tool's output.
const std::string kNoComplaint = "exit 0, no line starting with Warning or Error";

// OpenSTA reads the Liberty and times a chain of its cells; Yosys maps the adder onto it.
std::vector<Finding> consumersAccept(const std::string& lib, const std::string& prefix, const std::string& dir,
                                     const std::vector<std::string>& cells) {
  std::vector<Finding> f;
  fs::create_directories(dir);
  // A chain through every single-output cell of the sample (inputs tied to primary inputs).
  std::string netlist = dir + "/chain.v";
  {
    std::string v = "module chain (input a, input b, input c, output z);\n";
    std::string prev = "a";
    int k = 0;
    for (const auto& c : cells) {
      std::string full = prefix + c, out = "n" + std::to_string(++k);
      v += "  wire " + out + ";\n";
      std::string pins;
      if (c.rfind("inv", 0) == 0) pins = ".A(" + prev + "), .Y(" + out + ")";
      else if (c.rfind("buf", 0) == 0) pins = ".A(" + prev + "), .X(" + out + ")";
      else if (c.rfind("nand3", 0) == 0) pins = ".A(" + prev + "), .B(b), .C(c), .Y(" + out + ")";
      else if (c.rfind("nor2", 0) == 0 || c.rfind("xnor2", 0) == 0) pins = ".A(" + prev + "), .B(b), .Y(" + out + ")";
      else if (c.rfind("einvp", 0) == 0) pins = ".A(" + prev + "), .TE(b), .Z(" + out + ")";
      else continue;
      v += "  " + full + " u" + std::to_string(k) + " (" + pins + ");\n";
      prev = out;
    }
    v += "  assign z = " + prev + ";\nendmodule\n";
    writeFileAtomic(netlist, v);
  }
  auto [rc, out] = runCommand("OBLEFF_LIB=" + shellQuote(lib) + " OBLEFF_NETLIST=" + shellQuote(netlist) +
                              " OBLEFF_TOP=chain sta -no_init -no_splash -exit " OBLEFF_SOURCE_DIR "/tcl/sta_read_liberty.tcl");
  auto bad = toolComplaints(out);
  f.push_back({"OpenSTA reads " + fs::path(lib).filename().string() + " and times a chain of its cells",
               rc == 0 && bad.empty() && out.find("data arrival time") != std::string::npos, kNoComplaint,
               bad.empty() ? (rc == 0 ? "no warning, no error" : "exit " + std::to_string(rc)) : bad.front()});
  std::string mapped = dir + "/adder4_mapped.v";
  std::tie(rc, out) = runCommand("OBLEFF_LIB=" + shellQuote(lib) + " OBLEFF_DESIGN=" OBLEFF_SOURCE_DIR
                                 "/tests/cases/adder4.v OBLEFF_MAPPED=" + shellQuote(mapped) +
                                 " yosys -c " OBLEFF_SOURCE_DIR "/tcl/yosys_map.tcl");
  bad = toolComplaints(out);
  bool usesOurs = fs::exists(mapped) && readFile(mapped).find(prefix) != std::string::npos;
  f.push_back({"Yosys maps tests/cases/adder4.v onto " + fs::path(lib).filename().string() + " (only its cells)",
               rc == 0 && bad.empty() && usesOurs, kNoComplaint,
               bad.empty() ? (rc == 0 ? (usesOurs ? "mapped" : "no written cell in the netlist") : "exit " + std::to_string(rc))
                           : bad.front()});
  return f;
}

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
  const auto unmetRows = readUnmet(o.unmet);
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

  auto layerOn = [&](char l) { return o.layers.find(l) != std::string::npos; };
  bool layer1 = layerOn('1'), layer2 = layerOn('2'), layer3 = layerOn('3');
  bool needNewCorner = layer2 || layer3 || o.plant == "all";
  std::vector<std::string> shippedNetlists = split(o.shippedNetlists, ',');
  for (const auto& k : shippedNetlists)
    if (!isNetlistKind(k)) fail(714, "--shipped-netlists: '{}' is not plain or extracted", k);

  // 1. The models, written afresh by the commands a user runs.
  // The supply a user gets: mep's own floor, the mission set's (its default --levels-of), not the
  // sample's. With junction geometry the sample alone holds its levels down to hd 0.111 V, hdll
  // 0.120 V, a corner no user's `obleff mep` gives (the mission set's floor: hd 0.19, hdll 0.16 V).
  if (needNewCorner && o.corner.vdd == "mep")
    runSubcommand(fmt::format("mep --libs {} --cell inv_1 --process {} --temp {} --vdd-range 0.1:0.45 {}", o.libs,
                       o.corner.process, formatDouble(o.corner.temp), common));
  if (needNewCorner)
    runSubcommand(fmt::format("char --libs {} --cells {} --vdd {} --process {} --temp {} --target {} {}", o.libs,
                       shellQuote(o.sample), o.corner.vdd, o.corner.process, formatDouble(o.corner.temp),
                       formatDouble(o.target), common));
  std::vector<std::string> shippedCorners = o.shipped.empty() || !layer1 ? std::vector<std::string>{} : split(o.shipped, ',');
  // Each shipped corner paired with its model section, temperature and supply by its name.
  std::vector<ShippedCorner> shipped;
  for (const auto& sc : shippedCorners) {
    const ShippedCorner& c = shipped.emplace_back(shippedCornerOf(sc));
    for (const auto& kind : shippedNetlists)
      runSubcommand(fmt::format("char --libs {} --cells {} --vdd {} --process {} --temp {} --index-from {} --netlist {} {}",
                         o.libs, shellQuote(o.mapSample.empty() ? o.sample : o.mapSample), formatDouble(c.vdd),
                         c.process, formatDouble(c.temperature), c.name, kind, common));
  }
  if (layer3)
    runSubcommand(fmt::format("effort --libs {} --cells {} --vdd {} --process {} --temp {} {}", o.libs, shellQuote(o.sample),
                       o.corner.vdd, o.corner.process, formatDouble(o.corner.temp), common));

  Cache cache(co.cacheDir);
  SimContext ctx = makeSimContext(kit, cache, dir + "/decks");

  std::vector<Finding> findings;
  std::string md = fmt::format("# obleff check\n\nDevices: {}. Not met yet: `{}` ({} rows; a failed check a row lists "
                               "by its text is reported unmet, not failed).\n\n", kit.devices.describe(), o.unmet,
                               unmetRows.size());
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

  // Layer 1: shipped corners, each netlist kind, side by side; every median and drive offset
  // also as a row of <out>/layer1.csv (its result filled in once UNMET.md is read).
  std::vector<Layer1Row> layer1Rows;
  std::vector<int> layer1Finding;   // per row: its finding's index, -1 where reported
  if (!shipped.empty()) {
    md += fmt::format("## Layer 1: shipped corners against the shipped tables\n\nBounds on the raw medians: {} per "
          "table kind (delay, transition, pin capacitance, leakage_power per state, cell_leakage_power) with the "
          "kit's plain netlists (they carry no wiring capacitance and no junction areas); {} for hd "
          "cells re-extracted from their layouts with Magic (hdll extracted: reported, no bound promised). Errors "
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
          CornerChoice cc = o.corner;
          cc.vdd = formatDouble(sc.vdd);
          cc.process = sc.process;
          cc.temp = sc.temperature;
          cc.netlist = kind;
          CharacterisedCorner ours = loadCharacterisedCorner(cc, *lib);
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
          // Which kinds are bounded, and by what: src/verify/bounds.cpp (docs/check.md).
          bool bounded = kind == "plain" || lib->name == "hd";
          for (const auto& [k, sum] : byNetlist[kind]) {
            if (k == "all") continue;
            Layer1Row row = base;
            row.kind = k;
            row.median = sum.median;
            row.worst = sum.worst;
            int at = -1;
            if (const Bound* b = layer1Bound(k, kind, bounded)) {
              double ref = b->id == BoundId::ShippedMedianExtractedFallCapacitance ? split : 0;
              row.bound = b->upper(ref);
              at = static_cast<int>(findings.size());
              findings.push_back(judge(*b, fmt::format("layer 1 {} {} {} {}", lib->name, sc.name, kind, k), sum.median, ref));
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
    md += sideBySide + "\nNot bounded: `three_state_disable` (measured to the output leaving the pulled level by 10 % of "
          "VDD, which the shipped tables do not; docs/char.md), and with extracted netlists `three_state_enable` (its own "
          "precharge method). Extracted `fall_capacitance`: our rise and fall capacitances are the charges of settled "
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
    for (auto& f : consumersAccept(nc.path, lib->cellPrefix, dir + "/consumers_" + lib->name + "_new",
                                   mapCells))
      findings.push_back(f);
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
  }

  }

  // Layer 3: the effort fit, played back against held-out runs (effort's own CSV).
  if (layer3) {
  const Bound& playback = boundOf(BoundId::EffortPlayback);
  md += fmt::format("## Layer 3: logical effort played back at held-out loads\n\nBound per arc and edge: {} {} (see "
                    "docs/effort.md), from the same runs.\n\n| library | cell | arc | edge | g | p | fit residual | "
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
    for (const auto& row : readCsv(csvPath)) {
      for (const char* name : {"library", "cell", "arc", "edge", "g", "p", "fit_residual", "heldout_worst"})
        if (!row.count(name)) fail(715, "check: {} has a row without {}: rerun `obleff effort`", csvPath, name);
      auto at = [&](const char* name) { return row.at(name); };
      double residual = std::stod(at("fit_residual")), worst = std::stod(at("heldout_worst"));
      md += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", at("library"), at("cell"), at("arc"),
                        at("edge"), at("g"), at("p"), pct(residual), pct(worst), playback.show(playback.upper(residual)));
      findings.push_back(judge(playback, fmt::format("layer 3 {} {} {} {} held-out", at("library"), at("cell"), at("arc"),
                                                     at("edge")), worst, residual));
    }
    md += "\n";
  }
  }

  // Planted faults.
  std::vector<Finding> faults;
  if (o.plant == "all") {
    const CellLibrary& L = *libs.back();   // hdll when both: the twin whose Cin is planted from hd
    const CharacterisedCorner& nc = newCorner.at(L.name);
    auto worstOn = [&](const LibertyCell& cell, const Subckt& net, const std::string& arcName, const std::string& kindPrefix) {
      double w = 0;
      for (const auto& e : onGridCheck(cell, net, referenceCellOf(L, cell.name), nc.corner, 2, 99, ctx))
        if ((arcName.empty() || e.arc == arcName) && startsWith(e.kind, kindPrefix)) w = std::max(w, e.error);
      return w;
    };
    // (1) rise and fall swapped, (3) a wrong timing_sense: on the most asymmetric arc.
    auto onAsymmetricArc = [&](const std::string& what, const std::function<void(TimingGroup&)>& plant) {
      for (const auto& t : twins) {
        LibertyCell copy = *findCell(nc.model, t.cellByLib.at(L.name));
        TimingGroup* g = mostAsymmetricGroup(copy, 1.1);
        if (!g) continue;
        std::string arcName;
        for (const auto& a : enumerateArcs(recogniseFunction(libraryNetlist(L).cell(copy.name))))
          if (a.relatedPin == g->relatedPin && a.when == g->when && !a.isThreeState()) arcName = a.name();
        plant(*g);
        double w = worstOn(copy, libraryNetlist(L).cell(copy.name), arcName, "cell_");
        faults.push_back(caught(boundOf(BoundId::OnGrid), what + " on " + copy.name + " " + arcName, w, 0,
                                "on-grid delay error, tables read as STA reads them"));
        return;
      }
      faults.push_back({what, false, "a rise and fall that differ by 10 %", "no such arc"});
    };
    onAsymmetricArc("rise and fall swapped", swapRiseAndFall);
    onAsymmetricArc("timing_sense flipped", flipTimingSense);
    // (2) capacitance unit off by 1000 (the text says ff where the numbers are pf).
    {
      std::string text = plantCapacitanceUnit(readFile(nc.path));
      std::string p = dir + "/planted_unit.lib";
      writeFileAtomic(p, text);
      LibertyFile f = readLibertyFile(p);
      LibertyLibrary m = libraryModel(f.library, p);
      const LibertyCell& c = m.cells.front();
      double w = worstOn(c, libraryNetlist(L).cell(c.name), "", "capacitance");
      faults.push_back(caught(boundOf(BoundId::PinCapacitance),
                              "capacitive_load_unit pf -> ff (every capacitance 1000x off) on " + c.name, w, 0,
                              "layer 2 pin capacitance"));
      fs::remove(p);
    }
    // (4) one transistor's length doubled in a cell's netlist.
    {
      const auto& t = twins.size() > 1 ? twins[1] : twins[0];
      const LibertyCell* c = findCell(nc.model, t.cellByLib.at(L.name));
      const Subckt& net = libraryNetlist(L).cell(c->name);
      std::string pin = recogniseFunction(net).inputs.front(), which;
      Subckt planted = doubleOneLength(net, pin, &which);
      try {
        double w = worstOn(*c, planted, "", "");
        faults.push_back(caught(boundOf(BoundId::OnGrid), "length doubled: " + c->name + " " + which, w, 0,
                                "layer 2 on-grid"));
      } catch (const LogicLevelLost& e) {
        // The copy no longer holds its level at this supply (hdll nor2_1 with MMN0 at l=0.3 at
        // 0.232 V: Y rests at 0.2087 V, 10.04 % off its rail): caught by that value, the
        // criterion mep's floor and char share (char/levels.hpp).
        faults.push_back(caught(boundOf(BoundId::LogicLevel), "length doubled: " + c->name + " " + which,
                                e.offRailFraction(), 0,
                                fmt::format("resting output {:.4g} V against its rail {} V", e.level, formatDouble(e.rail))));
      }
    }
    // (5) Cin of an hdll cell taken from its hd twin.
    if (libs.size() == 2) {
      const CellLibrary& A = *libs[0];
      const auto& t = twins.size() > 1 ? twins[1] : twins[0];
      std::string fullB = t.cellByLib.at(L.name), fullA = t.cellByLib.at(A.name);
      const LibertyCell* ca = findCell(newCorner.at(A.name).model, fullA);
      EffortRequest r;
      r.library = &L;
      r.liberty = &nc.model;
      r.corner = nc.corner;
      r.cells = {fullB};
      std::string pin = ca->pins.front().name;
      for (const auto& p : ca->pins) if (p.direction == "input") { pin = p.name; break; }
      r.cinOverride[fullB + "/" + pin] = *findPin(*ca, pin)->capacitance;
      auto le = measureLibraryEffort(r, ctx);
      double w = 0;
      for (const auto& pc : le.pins) if (pc.cell == fullB && pc.pin == pin) w = pc.error;
      faults.push_back(caught(boundOf(BoundId::PinCapacitance), "Cin of " + fullB + " pin " + pin + " taken from " + fullA,
                              w, 0, "effort's pin check"));
    }
    // (6) the MEP energy integral over half the cycle.
    {
      const Subckt& inv = libraryNetlist(L).cell(L.fullCellName("inv_1"));
      EnergyBench b;
      b.dut = &inv;
      b.driver = &inv;
      b.arc = enumerateArcs(recogniseFunction(inv)).front();
      b.process = nc.corner.process;
      b.temperature = nc.corner.temperature;
      b.shunts = nc.corner.shunts;
      b.plantHalfCycleWindow = true;
      auto p = simulateEnergy(b, {nc.corner.vdd}, ctx);
      double ratio = p[0].edyn / (p[0].switchedCapacitance * p[0].vdd * p[0].vdd);
      faults.push_back(caught(boundOf(BoundId::ChargeRatio), "MEP energy integral over half the cycle (" + inv.name + ")",
                              ratio, 0, "Edyn/(C.VDD^2)"));
    }
    // (7) one device's stress parameters dropped (sa = 0): the pull-up's drive changes.
    if (kit.devices.stress) {
      const auto& t = twins.size() > 1 ? twins[1] : twins[0];
      const LibertyCell* c = findCell(nc.model, t.cellByLib.at(L.name));
      const Subckt& net = libraryNetlist(L).cell(c->name);
      std::string which;
      Subckt planted = dropOneStress(net, recogniseFunction(net).inputs.front(), &which);
      try {
        // The planted netlist is the direct side's char bench, which gives power and leakage;
        // timing comes from the reference (the kit's CDL), so every kind is read, as in (4).
        faults.push_back(caught(boundOf(BoundId::OnGrid), "stress dropped: " + c->name + " " + which,
                                worstOn(*c, planted, "", ""), 0, "layer 2 on-grid"));
      } catch (const LogicLevelLost& e) {
        // Near the MEP the weaker pull-up may lose the level outright (hdll nor2_1 with MMP0's
        // stress dropped at 0.1467 V: Y rests at 0.1178 V, 19.7 % off its rail): caught by that.
        faults.push_back(caught(boundOf(BoundId::LogicLevel), "stress dropped: " + c->name + " " + which,
                                e.offRailFraction(), 0,
                                fmt::format("resting output {:.4g} V against its rail {} V", e.level, formatDouble(e.rail))));
      }
    }
  }

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  // A failed check that UNMET.md lists is unmet, not failed; a listed one that passes gets a note.
  const auto listed = listedBy(findings, unmetRows);
  const CheckTally tl = tally(findings, listed, faults);
  int missed = 0;
  // Every bound and every value from the one table (src/verify/bounds.cpp).
  md += "## Checks\n\n| check | bound | value | result |\n|---|---|---|---|\n";
  for (size_t i = 0; i < findings.size(); ++i)
    md += fmt::format("| {} | {} | {} | {} |\n", findings[i].what, findings[i].bound, findings[i].value,
                      resultText(findings[i], listed[i]));
  if (!faults.empty()) {
    md += "\n## Planted faults (each on a copy; caught = a value outside its bound)\n\n| fault | caught when | value | "
          "caught |\n|---|---|---|---|\n";
    for (const auto& f : faults) {
      md += fmt::format("| {} | {} | {} | {} |\n", f.what, f.bound, f.value, f.ok ? "yes" : "**NO**");
      missed += !f.ok;
    }
  }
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
  // The closing lines CI reads: every check and every planted fault counts once.
  std::cout << "\ncheck: " << tl.line() << "\n";
  for (const auto& n : tl.metNotes) std::cout << "check: " << n << "\n";
  std::cout << std::flush;
  if (tl.failed)
    fail(713, "check: {} check(s) failed (not listed in {}) and {} planted fault(s) not caught; see {}/report.md",
         tl.failed - missed, o.unmet, missed, dir);
}

} // namespace

void setupCheckCommand(CLI::App& app, std::function<void()>& action) {
  static CheckCommand o;
  auto* cmd = app.add_subcommand("check", "prove what obleff writes: shipped corners, new corner, effort; planted faults");
  cmd->add_option("--libs", o.libs, "libraries, comma-separated")->capture_default_str();
  cmd->add_option("--sample", o.sample, "cell list of the fixed sample")->capture_default_str();
  cmd->add_option("--map-sample", o.mapSample, "cells for the shipped corners and the Yosys map (default: the sample)");
  cmd->add_option("--plant", o.plant, "all: plant the six faults on copies and require each caught")
      ->check(CLI::IsMember({"", "all"}));
  cmd->add_option("--shipped", o.shipped, "shipped corners to compare with (comma-separated, empty for none)")
      ->capture_default_str();
  cmd->add_option("--shipped-netlists", o.shippedNetlists, "netlist kinds compared at the shipped corners")
      ->capture_default_str();
  cmd->add_option("--layers", o.layers, "layers to run: 1 shipped corners, 2 new corner, 3 effort (e.g. 1 or 1,2,3)")
      ->capture_default_str();
  cmd->add_option("--target", o.target, "grid target of char at the new corner (allowed midpoint miss)")
      ->capture_default_str();
  cmd->add_option("--off-grid-points", o.offGridPoints, "random off-grid points per arc")->capture_default_str();
  addCornerOptions(cmd, o.corner);
  addCommonSimOptions(cmd);
  cmd->add_option("--unmet", o.unmet, "UNMET.md: a failed check a row's what names verbatim is unmet, not failed")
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
