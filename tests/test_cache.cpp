#include "char/arc_sim.hpp"
#include "char/arcs.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <filesystem>
#include <fstream>

using namespace obleff;

namespace {
ArcSimSetup inverterSetup(const char* lib) {
  const CellLibrary& L = test::kit().library(lib);
  const Subckt& inv = libraryNetlist(L).cell(L.fullCellName("inv_1"));
  ArcSimSetup s;
  s.cell = &inv;
  s.arc = enumerateArcs(recogniseFunction(inv)).front();
  s.corner.vdd = 1.2;
  s.corner.thresholds = liberateStyleThresholds();
  return s;
}
} // namespace

TEST(Cache, SecondIdenticalSweepRunsNoSimulation) {
  test::SimFixture fx("cache_rerun");
  std::vector<ArcSample> pts = {{10e-12, 1e-15}, {50e-12, 4e-15}, {200e-12, 16e-15}, {20e-12, 30e-15}};
  auto first = simulateArc(inverterSetup("hd"), pts, fx.ctx);
  long simulated = fx.ctx.simulatedPoints;
  EXPECT_GE(simulated, 4);
  auto second = simulateArc(inverterSetup("hd"), pts, fx.ctx);
  EXPECT_EQ(fx.ctx.simulatedPoints, simulated);   // zero new simulations
  for (size_t i = 0; i < pts.size(); ++i) EXPECT_DOUBLE_EQ(first[i].cellFall, second[i].cellFall);
  auto st = fx.cache.stats();
  EXPECT_GE(st.entries, 4);
  EXPECT_GT(st.bytes, 0);
}

TEST(Cache, HalfWrittenEntryIsNeverReadBack) {
  test::SimFixture fx("cache_torn");
  std::vector<ArcSample> pts = {{10e-12, 1e-15}};
  simulateArc(inverterSetup("hdll"), pts, fx.ctx);
  // Truncate every entry as a killed run or a full disk would leave it.
  for (auto& e : std::filesystem::recursive_directory_iterator(fx.cache.dir() + "/points"))
    if (e.is_regular_file()) {
      std::string t = readFile(e.path().string());
      std::ofstream(e.path()) << t.substr(0, t.size() / 2);
    }
  long before = fx.ctx.simulatedPoints;
  auto v = simulateArc(inverterSetup("hdll"), pts, fx.ctx);
  EXPECT_GT(fx.ctx.simulatedPoints, before);   // simulated again, not trusted
  EXPECT_GT(v[0].cellFall, 0);
}

TEST(Cache, PruneBySize) {
  test::SimFixture fx("cache_prune");
  simulateArc(inverterSetup("hd"), {{10e-12, 1e-15}, {10e-12, 2e-15}}, fx.ctx);
  long entries = fx.cache.stats().entries;
  ASSERT_GE(entries, 2);
  EXPECT_EQ(fx.cache.prune(-1, 0), entries);
  EXPECT_EQ(fx.cache.stats().entries, 0);
}

TEST(Cache, UnwritableDirectoryIsAClearError) {
  EXPECT_THROW(Cache("/proc/obleff-cannot-write-here"), Error);
}

TEST(Simulation, NonSwitchingSupplyIsAnErrorNamingCellAndDeck) {
  test::SimFixture fx("no_switch");
  ArcSimSetup s = inverterSetup("hd");
  s.corner.vdd = 0.05;
  try {
    simulateArc(s, {{10e-12, 1e-15}}, fx.ctx);
    FAIL() << "a 50 mV inverter was given a delay";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << m;
    EXPECT_NE(m.find("deck"), std::string::npos) << m;
  }
}
