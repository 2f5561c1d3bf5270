// Report: an arc's internal energy at a table's own index points, rerun as the landing check
// reruns them and with other holds, against the written table. Usage:
//   bench_energy CHAR_DIR LIB CELL [--holds 0,0.125,8] [--jobs N] [--at SLEW,LOAD]... [--check on|off]
// CHAR_DIR is a char run's folder (corner.json and the Liberty); holds are multiples of the
// first-guess hold (0: the check's own, no hint); without --at, the table's four corners and
// middle. --check: the landing check's own on-grid (seed 2026, 2 points an arc) or off-grid
// (seed 2027, 6 points) samples of the cell, each energy with its points. Cache: $OBLEFF_CACHE
// or the default.
#include "char/arc_sim.hpp"
#include "char/arcs.hpp"
#include "char/char_store.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/accuracy.hpp"
#include "verify/reference_netlist.hpp"

#include <filesystem>
#include <iostream>

using namespace obleff;

int main(int argc, char** argv) {
  if (argc < 4) {
    std::cerr << "usage: bench_energy CHAR_DIR LIB CELL [--holds 0,0.125,8] [--jobs N] [--at SLEW,LOAD]...\n";
    return 2;
  }
  try {
    std::string dir = argv[1];
    Kit kit = openKit();
    const CellLibrary& L = kit.library(argv[2]);
    Cache cache(Cache::defaultDir());
    SimContext ctx;
    ctx.kit = &kit;
    ctx.cache = &cache;
    ctx.jobs = defaultJobs();
    ctx.workDir = std::filesystem::temp_directory_path().string() + "/obleff_bench_energy";
    std::vector<double> holds = {0};
    std::vector<ArcSample> at;
    std::string check;
    for (int i = 4; i + 1 < argc; i += 2) {
      std::string o = argv[i];
      if (o == "--jobs") ctx.jobs = std::stoi(argv[i + 1]);
      else if (o == "--holds") {
        holds.clear();
        for (const auto& h : split(argv[i + 1], ',')) holds.push_back(std::stod(h));
      } else if (o == "--at") {
        auto v = split(argv[i + 1], ',');
        at.push_back({std::stod(v.at(0)), std::stod(v.at(1))});
      } else if (o == "--check") check = argv[i + 1];
      else if (o == "--keep-decks") ctx.keepDecks = std::string(argv[i + 1]) == "yes";
      else fail(1, "unknown option {}", o);
    }
    std::string libName;
    Corner corner;
    GridSpec g;
    double perDrive = 0;
    readCornerJson(dir + "/corner.json", &libName, &corner, &g, &perDrive);
    std::string libPath;
    for (const auto& e : std::filesystem::directory_iterator(dir))
      if (e.path().filename().string().rfind("obleff_", 0) == 0 && e.path().extension() == ".lib") libPath = e.path().string();
    LibertyFile f = readLibertyFile(libPath);
    LibertyLibrary model = libraryModel(f.library, libPath);
    std::string full = L.fullCellName(argv[3]);
    const LibertyCell* c = findCell(model, full);
    if (!c) fail(1, "{} not in {}", full, libPath);
    const Subckt& net = libraryNetlist(L).cell(full);
    CellFunction fn = recogniseFunction(net);
    const LibertyPin* out = findPin(*c, fn.output);
    std::cout << fmt::format("{} {} at {} V ({})\n", full, fn.output, corner.vdd, libPath);
    if (!check.empty()) {
      const ReferenceCell reference = referenceCellOf(L, full);
      auto samples = check == "on" ? onGridCheck(*c, net, reference, corner, 2, 2026, ctx)
                                   : offGridCheck(*c, net, reference, corner, 6, 2027, ctx);
      for (const auto& s : samples)
        if (s.kind.find("power") != std::string::npos)
          std::cout << fmt::format("{} {} {} slew {:.7g} load {:.7g}: table {:.6g} direct {:.6g} error {:.3f} %\n", s.kind,
                                   s.arc, check, s.slew, s.load, s.table, s.reference, 100 * s.error);
      return 0;
    }
    for (const auto& arc : enumerateArcs(fn)) {
      if (arc.isThreeState()) continue;
      const PowerGroup* pg = nullptr;
      for (const auto& p : out->internalPower)
        if (p.relatedPin == arc.relatedPin && p.when == arc.sensitisingWhen) pg = &p;
      if (!pg) fail(1, "no internal_power for {}", arc.name());
      const TableModel& fall = *pg->fallPower;
      const TableModel& rise = *pg->risePower;
      std::vector<ArcSample> pts = at;
      if (pts.empty()) {
        size_t ni = fall.index1.size() - 1, nj = fall.index2.size() - 1;
        for (auto [i, j] : std::vector<std::pair<size_t, size_t>>{{0, 0}, {0, nj}, {ni, 0}, {ni, nj}, {ni / 2, nj / 2}})
          pts.push_back({fall.index1[i], fall.index2[j]});
      }
      for (double h : holds) {
        ArcSimSetup setup;
        setup.cell = &net;
        setup.arc = arc;
        setup.corner = corner;
        setup.holdHint = h * 40 * delayEstimate(corner.vdd);
        auto v = simulateArc(setup, pts, ctx);
        for (size_t k = 0; k < pts.size(); ++k) {
          double tf = fall.lookup(pts[k].slew, pts[k].load), tr = rise.lookup(pts[k].slew, pts[k].load);
          std::cout << fmt::format(
              "{} hold x{:<6g} slew {:.4g} load {:.4g}: fall {:.5g} (table {:.5g}, {:+.2f} %, leak {:.3g}) rise {:.5g} "
              "(table {:.5g}, {:+.2f} %, leak {:.3g}) delay {:.4g}/{:.4g}\n",
              arc.name(), h, pts[k].slew, pts[k].load, v[k].fallPower, tf, 100 * (tf - v[k].fallPower) / std::abs(v[k].fallPower),
              v[k].fallWindowLeakage, v[k].risePower, tr, 100 * (tr - v[k].risePower) / std::abs(v[k].risePower),
              v[k].riseWindowLeakage, v[k].cellFall, v[k].cellRise);
        }
      }
    }
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  }
}
