// Report: each cell's leakage (cell_leakage_power, the mean over its static input states, and
// the states' range) at one supply and a list of temperatures, in each library, as char
// measures it. Usage: bench_leakage CELLS_FILE VDD TEMPS [--netlist plain|extracted] [--jobs N]
// (TEMPS: -40,25; cache: $OBLEFF_CACHE or the default). A figure that could not be measured
// shows its error number.
#include "char/arcs.hpp"
#include "char/energy.hpp"
#include "char/shunts.hpp"
#include "kit/extraction.hpp"
#include "kit/twins.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <filesystem>
#include <iostream>

using namespace obleff;

int main(int argc, char** argv) {
  if (argc < 4) {
    std::cerr << "usage: bench_leakage CELLS_FILE VDD TEMPS [--netlist plain|extracted] [--jobs N]\n";
    return 2;
  }
  try {
    const double vdd = std::stod(argv[2]);
    std::vector<double> temps;
    for (const auto& t : split(argv[3], ',')) temps.push_back(std::stod(t));
    std::string netlist = "plain";
    Kit kit = openKit();
    Cache cache(Cache::defaultDir());
    SimContext ctx;
    ctx.kit = &kit;
    ctx.cache = &cache;
    ctx.jobs = defaultJobs();
    for (int i = 4; i + 1 < argc; i += 2) {
      std::string o = argv[i];
      if (o == "--jobs") ctx.jobs = std::stoi(argv[i + 1]);
      else if (o == "--netlist") netlist = argv[i + 1];
      else fail(1, "unknown option {}", o);
    }
    ctx.workDir = std::filesystem::temp_directory_path().string() + "/obleff_bench_leakage";
    auto libs = selectLibraries(kit, "hd,hdll");
    auto twins = findTwins(libs, readCellList(argv[1]));
    std::cout << fmt::format("Devices: {}; {} netlists; tt; {} V.\n\n| lib | cell |", kit.devices.describe(), netlist, vdd);
    for (double t : temps) std::cout << fmt::format(" {} C: cell_leakage_power (W) | states (min..max, W) |", t);
    std::cout << "\n|---|---|";
    for (size_t k = 0; k < temps.size(); ++k) std::cout << "---|---|";
    std::cout << "\n";
    for (const auto* lib : libs)
      for (const auto& tw : twins) {
        const std::string& full = tw.cellByLib.at(lib->name);
        const Subckt& cell = cellNetlist(kit, *lib, full, netlist, cache.dir());
        std::cout << fmt::format("| {} | {} |", lib->name, full.substr(lib->cellPrefix.size()));
        for (double t : temps) {
          // The shunts char would choose at this corner (char/shunts.hpp), with the library's inv_1.
          Corner corner;
          corner.vdd = vdd;
          corner.temperature = t;
          Shunts shunts = chooseShunts(libraryNetlist(*lib).cell(lib->fullCellName("inv_1")), corner, ctx);
          std::vector<StateLeakage> states;
          try {
            states = simulateLeakage(cell, "tt", t, shunts, {vdd}, ctx).front();
          } catch (const Error& e) {   // a cell without a DC point shows its error; the others go on
            std::cout << fmt::format(" error {} | |", e.id());
            continue;
          }
          double sum = 0, lo = 1e300, hi = 0;
          for (const auto& s : states) {
            double p = s.current * vdd;
            sum += p;
            lo = std::min(lo, p);
            hi = std::max(hi, p);
          }
          std::cout << fmt::format(" {:.3g} | {:.3g}..{:.3g} |", sum / states.size(), lo, hi);
        }
        std::cout << "\n" << std::flush;
      }
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  }
}
