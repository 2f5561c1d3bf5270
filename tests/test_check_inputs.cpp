// What the landing check reads, removed or garbled, must stop it with a numbered error naming
// the input: never a smaller sample, an empty layer or a chain without the cell. Layer 1's two
// Liberty cells (a pin, a timing group, a table or a capacitance on one side only), layer 3's
// CSV (no row, a column missing, a value not a number), the consumer chain (a cell it has no
// pins for). On the committed sample Liberty and hand-written files; no simulator.
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/accuracy.hpp"
#include "verify/consumers.hpp"
#include "verify/playback.hpp"

#include <gtest/gtest.h>
#include <fstream>
#include <functional>

using namespace obleff;
using obleff::test::expectError;

namespace {


// nand3_1 as char wrote it at hd's new corner (a committed sample).
LibertyCell nandCell() {
  static LibertyLibrary lib = [] {
    std::string p = test::casePath("liberty/obleff_hd_tt_25C_0.190v_jct.lib");
    LibertyFile f = readLibertyFile(p);
    return libraryModel(f.library, p);
  }();
  const LibertyCell* c = findCell(lib, "sky130_fd_sc_hd__nand3_1");
  EXPECT_NE(c, nullptr);
  return *c;
}

LibertyPin& pin(LibertyCell& c, const std::string& name) { return *const_cast<LibertyPin*>(findPin(c, name)); }

std::string csv(const std::string& name, const std::string& text) {
  std::string p = test::scratchDir("check_inputs") + "/" + name;
  std::ofstream(p) << text;
  return p;
}

const char* kHeader = "library,cell,arc,edge,g,p,fit_residual,heldout_worst\n";

} // namespace

TEST(CheckInputs, LayerOneComparesTwoWholeCells) {
  LibertyCell ours = nandCell(), shipped = nandCell();
  auto s = compareWithShipped(ours, shipped, false);
  EXPECT_FALSE(s.empty());
  for (const auto& e : s) EXPECT_NEAR(e.error, 0, 1e-12) << e.kind << " " << e.arc;
}

TEST(CheckInputs, LayerOneStopsOnAPinOnOneSideOnly) {
  for (int side = 0; side < 2; ++side) {
    for (const char* name : {"B", "Y"}) {
      SCOPED_TRACE(std::string(name) + (side ? " missing from the shipped" : " missing from ours"));
      LibertyCell ours = nandCell(), shipped = nandCell();
      LibertyCell& cut = side ? shipped : ours;
      cut.pins.erase(cut.pins.begin() + (findPin(cut, name) - cut.pins.data()));
      expectError([&] { compareWithShipped(ours, shipped, false); }, 757, std::string("pin ") + name);
    }
  }
}

TEST(CheckInputs, LayerOneStopsOnATimingGroupOnOneSideOnly) {
  for (int side = 0; side < 2; ++side) {
    SCOPED_TRACE(side ? "missing from the shipped" : "missing from ours");
    LibertyCell ours = nandCell(), shipped = nandCell();
    auto& timing = pin(side ? shipped : ours, "Y").timing;
    ASSERT_EQ(timing.size(), 3u);
    std::string related = timing.back().relatedPin;
    timing.pop_back();
    expectError([&] { compareWithShipped(ours, shipped, false); }, 758, "related_pin " + related);
  }
}

TEST(CheckInputs, LayerOneStopsOnATableOrACapacitanceOnOneSideOnly) {
  for (int side = 0; side < 2; ++side) {
    SCOPED_TRACE(side ? "missing from the shipped" : "missing from ours");
    LibertyCell ours = nandCell(), shipped = nandCell();
    pin(side ? shipped : ours, "Y").timing.front().fallTransition.reset();
    expectError([&] { compareWithShipped(ours, shipped, false); }, 759, "fall_transition");
    LibertyCell ours2 = nandCell(), shipped2 = nandCell();
    pin(side ? shipped2 : ours2, "A").capacitance.reset();
    expectError([&] { compareWithShipped(ours2, shipped2, false); }, 759, "capacitance");
  }
}

TEST(CheckInputs, LayerThreeStopsOnNoRowAMissingColumnOrAValueNotANumber) {
  const std::string good = "hd,sky130_fd_sc_hd__inv_1,A_to_Y,rise,1,0.9,0.001,0.002\n";
  auto rows = readPlaybackRows(csv("good.csv", kHeader + good));
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_DOUBLE_EQ(rows[0].heldOutWorst, 0.002);
  std::string p = csv("empty.csv", kHeader);
  expectError([&] { readPlaybackRows(p); }, 717, p);
  p = csv("column.csv", "library,cell,arc,edge,g,p,fit_residual\nhd,x,A_to_Y,rise,1,0.9,0.001\n");
  expectError([&] { readPlaybackRows(p); }, 715, "heldout_worst");
  for (const char* bad : {"nan", "abc", "inf", ""}) {
    p = csv("value.csv", kHeader + std::string("hd,x,A_to_Y,rise,1,0.9,0.001,") + bad + "\n");
    expectError([&] { readPlaybackRows(p); }, 715, "heldout_worst");
  }
}

TEST(CheckInputs, TheConsumerChainStopsOnACellItHasNoPinsFor) {
  std::string v = consumerChainVerilog({"inv_1", "nor2_1", "einvp_1"}, "sky130_fd_sc_hd__");
  EXPECT_NE(v.find("sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));"), std::string::npos) << v;
  EXPECT_NE(v.find("sky130_fd_sc_hd__einvp_1 u3 (.A(n2), .TE(b), .Z(n3));"), std::string::npos) << v;
  expectError([] { consumerChainVerilog({"inv_1", "dfxtp_1"}, "sky130_fd_sc_hd__"); }, 716, "'dfxtp_1'");
}

// A group's `when` is compared as logic: the kit's hdll nor2_1 writes `(!B)` where ours writes
// none (one state sensitises A) or `!B`; a `when` of other inputs is a group the other side lacks.
TEST(CheckInputs, LayerOneMatchesTimingGroupsByTheLogicOfTheirWhen) {
  for (auto [ourWhen, shippedWhen, matches] :
       {std::tuple{"", "(!B)", true}, {"!B&C", "(C & !B)", true}, {"B' C", "!B&C", true}, {"B&C", "!B&C", false}}) {
    SCOPED_TRACE(std::string(ourWhen) + " against " + shippedWhen);
    LibertyCell ours = nandCell(), shipped = nandCell();
    pin(ours, "Y").timing.front().when = ourWhen;
    pin(shipped, "Y").timing.front().when = shippedWhen;
    if (matches) EXPECT_FALSE(compareWithShipped(ours, shipped, false).empty());
    else expectError([&] { compareWithShipped(ours, shipped, false); }, 758, "when");
  }
}
