// Benchmark: one ngspice session of N points (hd inv_1, 1.8 V): the share of wall time spent
// loading models against simulating, and points per second per core. Fresh cache.
#include "char/arc_sim.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "sim/cache.hpp"
#include "util/error.hpp"

#include <chrono>
#include <filesystem>
#include <iostream>
#include <unistd.h>

using namespace obleff;

int main(int argc, char** argv) {
  try {
    int n = argc > 1 ? std::atoi(argv[1]) : 40;
    Kit kit = openKit();
    const CellLibrary& lib = kit.library("hd");
    const Subckt& inv = libraryNetlist(lib).cell(lib.fullCellName("inv_1"));
    std::string dir = std::filesystem::temp_directory_path().string() + "/obleff_bench_sim_" + std::to_string(::getpid());
    auto run = [&](int points, int jobs) {
      std::filesystem::remove_all(dir);
      Cache cache(dir + "/cache");
      SimContext ctx;
      ctx.kit = &kit; ctx.cache = &cache; ctx.jobs = jobs; ctx.workDir = dir + "/decks";
      ArcSimSetup s;
      s.cell = &inv;
      s.arc = enumerateArcs(recogniseFunction(inv)).front();
      s.corner.thresholds = liberateStyleThresholds();
      std::vector<ArcSample> pts;
      for (int i = 0; i < points; ++i) pts.push_back({6e-12 * (1 + i % 7), 1e-15 * (1 + i)});
      auto t0 = std::chrono::steady_clock::now();
      simulateArc(s, pts, ctx);
      return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    };
    double one = run(1, 1);         // model load + one point
    double many = run(n, 1);        // one deck, n points, one core
    double perPoint = (many - one) / (n - 1);
    double load = one - perPoint;
    int cores = static_cast<int>(sysconf(_SC_NPROCESSORS_ONLN));
    double pooled = run(n * cores, cores);
    std::cout << "deck of " << n << " points, one core: " << fmt::format("{:.2f} s", many) << "\n"
              << "  model loading      " << fmt::format("{:.2f} s ({:.0f} % of wall time)", load, 100 * load / many) << "\n"
              << "  simulating         " << fmt::format("{:.2f} s, {:.3f} s a point", many - load, perPoint) << "\n"
              << "  points/s/core      " << fmt::format("{:.2f}", n / many) << " (load included), "
              << fmt::format("{:.2f}", 1 / perPoint) << " (simulation alone)\n"
              << cores << " decks of " << n << " points on " << cores << " cores: "
              << fmt::format("{:.2f} s, {:.2f} points/s/core", pooled, n * cores / pooled / cores) << "\n";
    std::filesystem::remove_all(dir);
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  }
}
