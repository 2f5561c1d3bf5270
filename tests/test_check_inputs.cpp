// What the landing check reads, removed or garbled, must stop it with a numbered error naming
// the input: never a smaller sample, an empty layer or a chain without the cell. Layer 1's two
// Liberty cells (a pin, a timing group, a table or a capacitance on one side only), layer 3's
// CSV (no row, a column missing, a value not a number), the consumer chain (a cell it has no
// pins for). On the committed sample Liberty and hand-written files; no simulator.
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "util/process.hpp"
#include "verify/accuracy.hpp"
#include "verify/consumers.hpp"
#include "verify/limits.hpp"
#include "liberty/writer.hpp"
#include "kit/corner.hpp"
#include "kit/liberty_ast.hpp"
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

// A consumer's complaint is any line starting with Warning, Error or ERROR, and the first one is
// what the report names: Yosys stops with `ERROR: ...` (its abc found no two-input gate and no
// buffer in a sample of inv_1, nand3_1 and xnor2_1: "ERROR: ABC failed with status B"), which
// the report gave as a bare "exit 1" before.
TEST(CheckInputs, AToolsErrorLineIsAComplaintAndItsFirstIsNamed) {
  auto c = toolComplaints("3.26. Executing CHECK pass\nABC: Warning: The network is combinational\n"
                          "ERROR: ABC failed with status B\nWarning: late\nError: later\n");
  ASSERT_EQ(c.size(), 3u);
  EXPECT_EQ(c[0], "ERROR: ABC failed with status B");
  EXPECT_EQ(c[1], "Warning: late");
  EXPECT_EQ(c[2], "Error: later");
  EXPECT_TRUE(toolComplaints("Found and reported 0 problems.\nEnd of script.\n").empty());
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

namespace {
// The committed hd sample with its text edited on a copy (the fixture stays as it is): each
// `replace` pair once, in order; "" as the new text drops the line holding the old.
std::string editedSample(const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits) {
  std::string text = readFile(test::casePath("liberty/obleff_hd_tt_25C_0.190v_jct.lib"));
  for (const auto& [from, to] : edits) {
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at == std::string::npos) continue;
    if (to.empty()) {
      auto begin = text.rfind('\n', at) + 1, end = text.find('\n', at);
      text.erase(begin, end - begin + 1);
    } else {
      text.replace(at, from.size(), to);
    }
  }
  std::string p = test::scratchDir("written_limits") + "/" + name + ".lib";
  writeFileAtomic(p, text);
  return p;
}
LibertyHeader shippedHd() {
  const std::string p = test::kit().library("hd").shippedLibertyPath("tt_025C_1v80");
  static LibertyHeader h = readLibertyHeader(readLibertyFile(p).library, "hd", p);
  return h;
}
} // namespace

// Issue 44: each written output pin's max_transition and max_capacitance are read back against
// the last index of its own tables, and the header against the shipped one. The committed
// sample passes; one pin's limit just past 0.01 % either way fails while the others pass (and
// just inside passes); every limit 1000 times too small (the slip), a limit missing, a
// threshold or the derate changed or missing each fail, naming what.
TEST(CheckInputs, WrittenLimitsAreTheTablesLastIndexAndTheHeaderTheShippedOne) {
  const std::string sample = test::casePath("liberty/obleff_hd_tt_25C_0.190v_jct.lib");
  // The sample's own limits as written (every pin of it has the same ends), read from its text.
  const std::string text = readFile(sample);
  auto written = [&](const std::string& attr) {
    auto at = text.find(attr + " : ");
    EXPECT_NE(at, std::string::npos) << attr;
    return text.substr(at + attr.size() + 3, text.find(';', at) - at - attr.size() - 3);
  };
  const std::string cap = written("max_capacitance"), slew = written("max_transition");
  const std::string capLine = "max_capacitance : " + cap + ";", slewLine = "max_transition : " + slew + ";";
  WrittenLimits clean = readWrittenLimits(sample, shippedHd());
  EXPECT_EQ(clean.pins, 4);   // inv_1 Y, nand3_1 Y, xnor2_1 Y, einvp_1 Z
  EXPECT_EQ(clean.worstTransition, 0);
  EXPECT_EQ(clean.worstCapacitance, 0);
  EXPECT_EQ(clean.worstHeader, 0);
  for (const auto& f : writtenLimitsFindings(sample, shippedHd(), "sample")) EXPECT_TRUE(f.ok) << f.what << " " << f.value;
  const Bound& b = boundOf(BoundId::WrittenLimits);
  // One pin (the first: inv_1 Y) just past and just inside, on either side.
  for (auto [factor, pass] : {std::pair{1.0002, false}, {0.9998, false}, {1.00005, true}, {0.99995, true}}) {
    std::string v = fmt::format("{:.9g}", std::stod(cap) * factor);
    WrittenLimits w = readWrittenLimits(editedSample("cap_" + v, {{capLine, "max_capacitance : " + v + ";"}}),
                                        shippedHd());
    EXPECT_EQ(b.passes(w.worstCapacitance), pass) << v << ": " << w.capacitanceAt;
    EXPECT_NE(w.capacitanceAt.find("sky130_fd_sc_hd__inv_1 Y max_capacitance"), std::string::npos) << w.capacitanceAt;
    EXPECT_EQ(w.worstTransition, 0);   // the other limit and the other pins untouched
    std::string t = fmt::format("{:.9g}", std::stod(slew) * factor);
    WrittenLimits u = readWrittenLimits(editedSample("slew_" + t, {{slewLine, "max_transition : " + t + ";"}}),
                                        shippedHd());
    EXPECT_EQ(b.passes(u.worstTransition), pass) << t << ": " << u.transitionAt;
    EXPECT_EQ(u.worstCapacitance, 0);
  }
  // The slip: every max_capacitance 1000 times too small.
  std::vector<std::pair<std::string, std::string>> all(
      3, {capLine, fmt::format("max_capacitance : {:.7g};", std::stod(cap) / 1000)});
  auto slip = writtenLimitsFindings(editedSample("slip", all), shippedHd(), "slip");
  ASSERT_EQ(slip.size(), 3u);
  EXPECT_TRUE(slip[0].ok);
  EXPECT_FALSE(slip[1].ok);
  EXPECT_EQ(slip[1].what, "slip max_capacitance");
  EXPECT_NE(slip[1].value.find("99.90 %"), std::string::npos) << slip[1].value;
  EXPECT_TRUE(slip[2].ok);
  // A limit missing from one pin.
  WrittenLimits missing = readWrittenLimits(editedSample("missing", {{slewLine, ""}}), shippedHd());
  EXPECT_FALSE(b.passes(missing.worstTransition));
  EXPECT_NE(missing.transitionAt.find("missing"), std::string::npos) << missing.transitionAt;
  // The header: a threshold just past and just inside, the derate, one missing.
  for (auto [line, to, pass] : {std::tuple{"input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50.011;", false},
                                {"input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50.004;", true},
                                {"slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 79.99;", false},
                                {"slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;", false},
                                {"output_threshold_pct_fall : 50;", "", false}}) {
    WrittenLimits h = readWrittenLimits(editedSample(std::string("header_") + (to[0] ? to : "none"), {{line, to}}), shippedHd());
    EXPECT_EQ(b.passes(h.worstHeader), pass) << to << ": " << h.headerAt;
    std::string attr = std::string(line).substr(0, std::string(line).find(' '));
    EXPECT_NE(h.headerAt.find(attr), std::string::npos) << h.headerAt;
  }
}

// The limit is the greatest last index over a pin's tables, whichever table holds it and in
// whichever order the groups stand: a pin whose cell_fall ends at a larger load than its
// cell_rise is judged against the larger, in both orders; a limit at the smaller fails.
TEST(CheckInputs, AWrittenLimitIsTheGreatestLastIndexOfThePinsTablesInEitherOrder) {
  const std::string p = test::casePath("liberty/obleff_hd_tt_25C_0.190v_jct.lib");
  LibertyLibrary lib = libraryModel(readLibertyFile(p).library, p);
  LibertyCell inv = *findCell(lib, "sky130_fd_sc_hd__inv_1");
  LibertyPin& y = pin(inv, "Y");
  ASSERT_EQ(y.timing.size(), 1u);
  TimingGroup second = y.timing.front();
  for (auto* t : {&second.cellRise, &second.cellFall, &second.riseTransition, &second.fallTransition})
    if (*t) (*t)->index2.back() *= 1.5;   // the second group's tables end at 1.5x the first's load
  const double small = y.timing.front().cellRise->index2.back(), large = second.cellRise->index2.back();
  for (bool secondFirst : {false, true}) {
    LibertyCell c = inv;
    LibertyPin& out = pin(c, "Y");
    if (secondFirst) out.timing.insert(out.timing.begin(), second);
    else out.timing.push_back(second);
    for (auto [limit, pass] : {std::pair{large, true}, {small, false}}) {
      out.maxCapacitance = limit;
      LibertyLibrary one = lib;
      one.cells = {c};
      std::string path = test::scratchDir("written_limits") + fmt::format("/order_{}_{}.lib", secondFirst, pass);
      writeFileAtomic(path, writeLibertyHeader(one) + writeTableTemplates(c) + writeLibertyCell(c) + writeLibertyFooter());
      WrittenLimits w = readWrittenLimits(path, shippedHd());
      EXPECT_EQ(boundOf(BoundId::WrittenLimits).passes(w.worstCapacitance), pass)
          << (secondFirst ? "larger first" : "larger last") << ": " << w.capacitanceAt;
    }
  }
}
