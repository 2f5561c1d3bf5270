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
  c.pins = {a, y};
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
