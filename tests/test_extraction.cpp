// `--netlist extracted`: every mission cell of hd (Magic layouts) and hdll (library GDS)
// re-extracted with Magic, checked against the kit's plain netlist.
#include "kit/extraction.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <filesystem>
#include <map>

using namespace obleff;

namespace {

// Total gate width per device model (fingers and m= multipliers folded in).
std::map<std::string, double> widthByModel(const Subckt& s) {
  std::map<std::string, double> w;
  for (const auto& t : s.transistors) w[t.model] += t.w * t.m;
  return w;
}

} // namespace

TEST(Extraction, MissionCellsKeepPinsDevicesAndFunctionAndGainParasitics) {
  auto libs = selectLibraries(test::kit(), "hd,hdll");
  auto twins = findTwins(libs, readCellList(test::casePath("cells.txt")));
  std::string cache = test::scratchDir("extraction");
  for (const auto* lib : libs) {   // one Magic run per library
    std::vector<std::string> names;
    for (const auto& t : twins) names.push_back(t.cellByLib.at(lib->name));
    extractCells(test::kit(), *lib, names, cache);
  }
  for (const auto& t : twins)
    for (const auto* lib : libs) {
      const std::string& name = t.cellByLib.at(lib->name);
      const Subckt& plain = libraryNetlist(*lib).cell(name);
      const Subckt& ext = cellNetlist(test::kit(), *lib, name, "extracted", cache);
      // Pin order is the plain netlist's (cellNetlist refuses otherwise; asserted here too).
      EXPECT_EQ(ext.pins, plain.pins) << name;
      auto wp = widthByModel(plain), we = widthByModel(ext);
      ASSERT_EQ(wp.size(), we.size()) << name;
      for (const auto& [model, w] : wp) EXPECT_NEAR(we[model], w, 0.01 * w) << name << " " << model;
      EXPECT_EQ(recogniseFunction(ext).signature(), recogniseFunction(plain).signature()) << name;
      // What the plain netlist lacks: junction geometry on every device, wiring capacitance
      // on the output net.
      for (const auto& d : ext.transistors) EXPECT_GT(d.ad + d.as, 0) << name << " " << d.name;
      std::string out = recogniseFunction(plain).output;
      double cOut = 0;
      for (const auto& c : ext.capacitors)
        if (c.a == out || c.b == out) cOut += c.farads;
      EXPECT_GT(cOut, 0.1e-15) << name;   // at least 0.1 fF of wiring on the output
      EXPECT_LT(cOut, 5e-15) << name;     // and not a double count (a _1 cell's output is ~1 fF)
      std::string text = toNgspiceSubckt(ext);
      EXPECT_NE(text.find(" ad="), std::string::npos) << name;
    }
  // A second request reads the cache: the same file, no Magic run.
  const CellLibrary& hd = test::kit().library("hd");
  std::string a = extractCell(test::kit(), hd, "sky130_fd_sc_hd__inv_1", cache);
  auto when = std::filesystem::last_write_time(a);
  EXPECT_EQ(extractCell(test::kit(), hd, "sky130_fd_sc_hd__inv_1", cache), a);
  EXPECT_EQ(std::filesystem::last_write_time(a), when);
}

TEST(Extraction, HdInverterNumbersFromItsLayout) {
  const CellLibrary& hd = test::kit().library("hd");
  const Subckt& inv = cellNetlist(test::kit(), hd, "sky130_fd_sc_hd__inv_1", "extracted", test::scratchDir("ext_inv"));
  double cY = 0;
  for (const auto& c : inv.capacitors)
    if (c.a == "Y" || c.b == "Y") cY += c.farads;
  // Measured with Magic 8.3 on the kit's layout: the output's coupling and area capacitance,
  // counted once (C only: see docs/extraction.md).
  EXPECT_GT(cY, 0.3e-15);
  EXPECT_LT(cY, 2.0e-15);
  for (const auto& t : inv.transistors) {
    EXPECT_DOUBLE_EQ(t.l, 0.15);
    EXPECT_DOUBLE_EQ(t.w, t.isPfet() ? 1.0 : 0.65);
  }
}

TEST(Extraction, FailuresNameTheCellAndTheLog) {
  const CellLibrary& hd = test::kit().library("hd");
  std::string cache = test::scratchDir("ext_bad");
  try {
    extractCell(test::kit(), hd, "sky130_fd_sc_hd__nand7_1", cache);
    ADD_FAILURE() << "a cell without a layout was extracted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("sky130_fd_sc_hd__nand7_1"), std::string::npos) << e.what();
  }
  // A layout Magic cannot read: no subcircuit, an error naming the cell and Magic's log.
  CellLibrary broken = hd;
  broken.magDir = test::scratchDir("ext_bad") + "/mag";
  std::filesystem::create_directories(broken.magDir);
  writeFileAtomic(broken.magDir + "/sky130_fd_sc_hd__broken_1.mag", "magic\ntech sky130A\n<< garbage\nrect x y\n");
  try {
    extractCell(test::kit(), broken, "sky130_fd_sc_hd__broken_1", cache);
    ADD_FAILURE() << "an unreadable layout was extracted";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("sky130_fd_sc_hd__broken_1"), std::string::npos) << m;
    EXPECT_NE(m.find("magic.log"), std::string::npos) << m;
    EXPECT_NE(m.find("no fallback"), std::string::npos) << m;
  }
}
