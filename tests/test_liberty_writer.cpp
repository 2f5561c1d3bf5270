// The writer and the reader share one model: a round trip keeps every value and unit,
// and OpenSTA reads what the writer wrote with no warning.
#include "kit/liberty_ast.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <sys/wait.h>

using namespace obleff;

namespace {
LibertyLibrary smallLibrary() {
  LibertyLibrary L;
  L.name = "obleff_test";
  L.operatingConditions = "tt_025C_0v40";
  L.voltage = 0.4;
  L.slewDerate = 0.75;
  LibertyCell c;
  c.name = "sky130_fd_sc_hd__inv_1";
  c.area = 3.7536;
  c.footprint = "sky130_fd_sc_hd__inv";
  c.pgPins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"}, {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
  LibertyPin a;
  a.name = "A"; a.direction = "input"; a.capacitance = 2.3e-15; a.riseCapacitance = 2.4e-15; a.fallCapacitance = 2.2e-15;
  LibertyPin y;
  y.name = "Y"; y.direction = "output"; y.function = "(!A)"; y.maxCapacitance = 150e-15;
  TimingGroup t;
  t.relatedPin = "A"; t.timingSense = "negative_unate"; t.timingType = "combinational";
  TableModel rise{{1e-11, 1e-10}, {1e-15, 1e-14}, {{1e-10, 3e-10}, {2e-10, 5e-10}}};
  TableModel fall{{1e-11, 1e-10}, {1e-15, 1e-14}, {{0.5e-10, 1e-10}, {0.7e-10, 2e-10}}};
  t.cellRise = rise; t.riseTransition = rise; t.cellFall = fall; t.fallTransition = fall;
  y.timing.push_back(t);
  PowerGroup pg;
  pg.relatedPin = "A";
  pg.risePower = TableModel{{1e-11, 1e-10}, {1e-15, 1e-14}, {{4.6e-15, 5.5e-15}, {4.5e-15, 5.4e-15}}};
  pg.fallPower = TableModel{{1e-11, 1e-10}, {1e-15, 1e-14}, {{-1.8e-15, -1.3e-15}, {-2.1e-15, -1.4e-15}}};
  y.internalPower.push_back(pg);
  c.pins = {a, y};
  c.leakage = {{"!A", 2.25e-13}, {"A", 2.73e-12}};
  c.cellLeakagePower = 1.4765e-12;
  L.cells.push_back(c);
  return L;
}
} // namespace

TEST(LibertyWriter, RoundTripKeepsValuesUnitsAndEdges) {
  LibertyLibrary L = smallLibrary();
  std::string path = test::scratchDir("writer") + "/small.lib";
  writeFileAtomic(path, writeLiberty(L));
  LibertyFile f = readLibertyFile(path);
  LibertyLibrary back = libraryModel(f.library, path);
  EXPECT_DOUBLE_EQ(back.voltage, 0.4);
  EXPECT_DOUBLE_EQ(back.slewDerate, 0.75);
  EXPECT_EQ(*f.library.simple("output_threshold_pct_rise"), "50");   // not the input threshold
  const LibertyCell* c = findCell(back, "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(c, nullptr);
  EXPECT_NEAR(*findPin(*c, "A")->riseCapacitance, 2.4e-15, 1e-21);
  const TimingGroup& t = findPin(*c, "Y")->timing.at(0);
  EXPECT_EQ(t.timingSense, "negative_unate");
  EXPECT_NEAR(t.cellRise->values[1][1], 5e-10, 1e-16);
  EXPECT_NEAR(t.cellFall->values[1][1], 2e-10, 1e-16);
  EXPECT_NEAR(t.cellRise->index2[1], 1e-14, 1e-20);
  // Internal energy in pJ (1 V^2 x 1 pF), leakage in nW, both back in J and W.
  const PowerGroup& p = findPin(*c, "Y")->internalPower.at(0);
  EXPECT_EQ(p.relatedPin, "A");
  EXPECT_NEAR(p.risePower->values[0][1], 5.5e-15, 1e-21);
  EXPECT_NEAR(p.fallPower->values[1][0], -2.1e-15, 1e-21);
  ASSERT_EQ(c->leakage.size(), 2u);
  EXPECT_EQ(c->leakage[1].when, "A");
  EXPECT_NEAR(c->leakage[1].power, 2.73e-12, 1e-18);
  EXPECT_NEAR(*c->cellLeakagePower, 1.4765e-12, 1e-18);
  EXPECT_NE(readFile(path).find("power_lut_template (\"obleff_power_2x2\")"), std::string::npos);
  // Bilinear interpolation at the centre of the cell is the mean of its corners.
  EXPECT_NEAR(t.cellRise->lookup(5.5e-11, 5.5e-15), (1e-10 + 3e-10 + 2e-10 + 5e-10) / 4, 1e-16);
}

TEST(LibertyWriter, OpenStaReadsItWithoutWarnings) {
  std::string path = test::scratchDir("writer_sta") + "/small.lib";
  writeFileAtomic(path, writeLiberty(smallLibrary()));
  std::string cmd = "OBLEFF_LIB=" + path + " sta -no_init -no_splash -exit " OBLEFF_SOURCE_DIR "/tcl/sta_read_liberty.tcl 2>&1";
  FILE* p = ::popen(cmd.c_str(), "r");
  std::string out;
  char buf[4096];
  size_t n;
  while ((n = std::fread(buf, 1, sizeof buf, p)) > 0) out.append(buf, n);
  ::pclose(p);
  EXPECT_NE(out.find("OBLEFF_STA_DONE"), std::string::npos) << out;
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_EQ(out.find("Error"), std::string::npos) << out;
}
