// Report: what the plain netlists' two device constants do, against each device's own layout.
// For every cell of a list in each library, four netlists of the one cell:
//   plain      the kit's CDL: junctions by the kit's schematic convention, the CDL's stress constant
//   layout     extracted (Magic): each device's junctions and layout stress from the layout
//   layout+cj  the same devices with the convention's junctions instead of the layout's
//   layout+cs  the same devices with the CDL's stress constant instead of the layout's
// and prints, as Markdown: junction area and perimeter totals (convention against layout), the
// mean leakage over the static states at VDD (25 C and -40 C), the logic-level floor (mep's
// criterion) at 25 C, and one arc's delay at 1.8 V. layout vs layout+cj isolates the
// junction convention, layout vs layout+cs the stress constant.
// Usage: bench_junctions CELLS_FILE [VDD] [--jobs N]   (cache: $OBLEFF_CACHE or the default)
#include "char/arc_sim.hpp"
#include "char/arcs.hpp"
#include "char/energy.hpp"
#include "char/levels.hpp"
#include "char/shunts.hpp"
#include "kit/extraction.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>
#include <functional>
#include <filesystem>
#include <iostream>

using namespace obleff;

namespace {

struct Variant {
  std::string name;
  Subckt cell;
};

std::vector<Variant> variantsOf(const Kit& kit, const CellLibrary& lib, const std::string& full, const std::string& cache) {
  Subckt layout = cellNetlist(kit, lib, full, "extracted", cache);
  Subckt cj = layout, cs = layout;
  for (auto& t : cj.transistors) t.ad = t.as = t.pd = t.ps = 0;
  cj = withSchematicJunctions(cj);
  const Subckt& plain = libraryNetlist(lib).cell(full);
  // The CDL's one constant (the same on every device of both libraries' CDLs).
  for (auto& t : cs.transistors) {
    t.sa = plain.transistors.front().sa;
    t.sb = plain.transistors.front().sb;
    t.sd = plain.transistors.front().sd;
  }
  return {{"layout", layout}, {"plain", plain}, {"layout+cj", cj}, {"layout+cs", cs}};
}

// Junction area (um^2) and perimeter (um) of one polarity, both sides, multipliers folded in.
std::pair<double, double> junctionTotals(const Subckt& s, bool pfet) {
  double a = 0, p = 0;
  for (const auto& t : s.transistors)
    if (t.isPfet() == pfet) {
      a += t.m * (t.ad + t.as);
      p += t.m * (t.pd + t.ps);
    }
  return {a, p};
}

// The shunts char would choose at a corner (char/shunts.hpp), with the library's inv_1.
Shunts shuntsAt(const CellLibrary& lib, double temperature, double vdd, SimContext& ctx) {
  Corner corner;
  corner.vdd = vdd;
  corner.temperature = temperature;
  return chooseShunts(libraryNetlist(lib).cell(lib.fullCellName("inv_1")), corner, ctx);
}

double meanLeakage(const Subckt& cell, const Shunts& shunts, double temperature, double vdd, SimContext& ctx) {
  auto states = simulateLeakage(cell, "tt", temperature, shunts, {vdd}, ctx).front();
  double sum = 0;
  for (const auto& s : states) sum += s.current;
  return sum / states.size();
}

// The cell's first arc at one point: a slew of the supply's delay estimate, 2 fF.
double firstArcDelay(const Subckt& cell, const Shunts& shunts, double vdd, SimContext& ctx) {
  ArcSimSetup setup;
  setup.corner.shunts = shunts;
  setup.cell = &cell;
  setup.arc = enumerateArcs(recogniseFunction(cell)).front();
  setup.corner.vdd = vdd;
  setup.corner.thresholds = liberateStyleThresholds();
  auto v = simulateArc(setup, {{delayEstimate(vdd), 2e-15}}, ctx).front();
  return 0.5 * (v.cellRise + v.cellFall);
}

std::string pct(double ours, double ref) { return fmt::format("{:+.1f} %", 100 * (ours / ref - 1)); }

} // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: bench_junctions CELLS_FILE [VDD] [--jobs N]\n";
    return 2;
  }
  try {
    double vdd = argc > 2 && std::string(argv[2]) != "--jobs" ? std::stod(argv[2]) : 0.2;
    Kit kit = openKit();
    Cache cache(Cache::defaultDir());
    SimContext ctx;
    ctx.kit = &kit;
    ctx.cache = &cache;
    ctx.jobs = defaultJobs();
    for (int i = 1; i + 1 < argc; ++i)
      if (std::string(argv[i]) == "--jobs") ctx.jobs = std::stoi(argv[i + 1]);
    ctx.workDir = std::filesystem::temp_directory_path().string() + "/obleff_bench_junctions";
    std::vector<double> grid;
    for (double v = 0.10; v < 0.3 + 1e-9; v += 0.01) grid.push_back(std::round(v * 1e4) / 1e4);
    auto libs = selectLibraries(kit, "hd,hdll");
    auto twins = findTwins(libs, readCellList(argv[1]));
    std::cout << fmt::format("# Junction convention and stress constant against the layout\n\nDevices: {}; tt; "
                             "leakage at {} V; floors on a 10 mV grid (0.10-0.30 V) at 25 C; arc: the first, slew "
                             "delayEstimate(1.8 V), 2 fF, at 1.8 V; a figure that could not be measured shows its error "
                             "number.\n\n", kit.devices.describe(), vdd);
    std::cout << "| lib | cell | junctions n: area, perim (conv / layout) | p: area, perim | netlist | leak 25 C (A) "
                 "| leak -40 C (A) | floor 25 C (V) | delay 1.8 V |\n"
              << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto* lib : libs)
      for (const auto& t : twins) {
        const std::string& full = t.cellByLib.at(lib->name);
        auto vs = variantsOf(kit, *lib, full, cache.dir());
        Shunts s25 = shuntsAt(*lib, 25, vdd, ctx), s40 = shuntsAt(*lib, -40, vdd, ctx), s18 = shuntsAt(*lib, 25, 1.8, ctx);
        auto [an, pn] = junctionTotals(vs[1].cell, false);
        auto [aln, pln] = junctionTotals(vs[0].cell, false);
        auto [ap, pp] = junctionTotals(vs[1].cell, true);
        auto [alp, plp] = junctionTotals(vs[0].cell, true);
        std::string jn = fmt::format("{:.2f} {:.2f}", an / aln, pn / pln), jp = fmt::format("{:.2f} {:.2f}", ap / alp, pp / plp);
        double ref[3] = {0, 0, 0};
        for (size_t k = 0; k < vs.size(); ++k) {
          const Subckt& c = vs[k].cell;
          // Each figure on its own: one that fails shows its error number, the others go on.
          auto figure = [&](int i, const std::function<double()>& f, const char* format) -> std::string {
            try {
              double v = f();
              if (k == 0) ref[i] = v;
              return fmt::format(fmt::runtime(format), v) + (k > 0 && ref[i] != 0 ? " (" + pct(v, ref[i]) + ")" : "");
            } catch (const Error& e) {
              return fmt::format("error {}", e.id());
            }
          };
          std::string l25 = figure(0, [&] { return meanLeakage(c, s25, 25, vdd, ctx); }, "{:.3g}");
          std::string l40 = figure(1, [&] { return meanLeakage(c, s40, -40, vdd, ctx); }, "{:.3g}");
          std::string d18 = figure(2, [&] { return firstArcDelay(c, s18, 1.8, ctx); }, "{:.4g}");
          std::string floor;
          try {
            // The grid starts at 0.10 V, where currents are smallest: the shunts chosen there.
            auto f = logicLevelFloor(c, "tt", 25, shuntsAt(*lib, 25, grid.front(), ctx), grid, ctx);
            floor = f ? fmt::format("{:.2f}", *f) : "none";
          } catch (const Error& e) {
            floor = fmt::format("error {}", e.id());
          }
          std::cout << fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", k == 0 ? lib->name : "",
                                   k == 0 ? full.substr(lib->cellPrefix.size()) : "", k == 0 ? jn : "", k == 0 ? jp : "",
                                   vs[k].name, l25, l40, floor, d18)
                    << std::flush;
        }
      }
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  }
}
