// Benchmark/report: a written Liberty against direct transistor runs at random off-grid
// points (log-uniform, never on an index). Prints histograms, median, 95th percentile and
// worst per table kind. Usage: bench_offgrid LIBERTY LIB CELLS_FILE [points_per_arc]
#include "kit/corner.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "verify/accuracy.hpp"

#include <filesystem>
#include <iostream>

using namespace obleff;

int main(int argc, char** argv) {
  if (argc < 4) { std::cerr << "usage: bench_offgrid LIBERTY LIB CELLS_FILE [points_per_arc]\n"; return 2; }
  try {
    Kit kit = openKit();
    const CellLibrary& L = kit.library(argv[2]);
    LibertyFile f = readLibertyFile(argv[1]);
    LibertyLibrary model = libraryModel(f.library, argv[1]);
    Corner corner;
    corner.vdd = model.voltage;
    corner.temperature = model.temperature;
    corner.thresholds = thresholdsFromHeader(readLibertyHeader(f.library, argv[2], argv[1]));
    Cache cache(Cache::defaultDir());
    SimContext ctx;
    ctx.kit = &kit; ctx.cache = &cache; ctx.jobs = defaultJobs();
    ctx.workDir = std::filesystem::temp_directory_path().string() + "/obleff_offgrid";
    std::vector<ErrorSample> all;
    for (const auto& cell : readCellList(argv[3])) {
      const LibertyCell* c = findCell(model, L.fullCellName(cell));
      if (!c) fail(1, "{} not in {}", cell, argv[1]);
      auto s = offGridCheck(*c, libraryNetlist(L).cell(c->name), referenceCellOf(L, c->name), corner,
                            argc > 4 ? std::atoi(argv[4]) : 4, 2026, ctx);
      all.insert(all.end(), s.begin(), s.end());
    }
    std::cout << argv[1] << ": " << all.size() << " off-grid samples\n" << textHistogram(all, {0.5, 1, 2, 3, 4, 5, 10, 20});
    for (const auto& [kind, s] : summarize(all))
      std::cout << fmt::format("  {:<20} median {:.2f} %  p95 {:.2f} %  worst {:.2f} % ({} {} slew {:.3g} s load {:.3g} F)\n",
                               kind, 100 * s.median, 100 * s.p95, 100 * s.worst, s.worstSample->cell,
                               s.worstSample->arc, s.worstSample->slew, s.worstSample->load);
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  }
}
