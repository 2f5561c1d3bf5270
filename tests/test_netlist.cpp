#include "char/arc_sim.hpp"
#include "char/arcs.hpp"
#include "kit/function.hpp"
#include "kit/verilog_model.hpp"
#include "kit/netlist.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include <set>
#include "util/text.hpp"

#include <gtest/gtest.h>

using namespace obleff;

TEST(Netlist, HdllCdlBecomesMicronsWithFullModelNames) {
  const auto& nl = libraryNetlist(test::kit().library("hdll"));
  const Subckt& inv = nl.cell("sky130_fd_sc_hdll__inv_1");
  ASSERT_EQ(inv.pins, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(inv.transistors.size(), 2u);
  const Transistor* p = inv.transistors[0].isPfet() ? &inv.transistors[0] : &inv.transistors[1];
  EXPECT_EQ(p->model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_DOUBLE_EQ(p->l, 0.18);   // bare microns under scale=1u, i.e. l=0.18u
  EXPECT_DOUBLE_EQ(p->w, 1.0);
  std::string text = toNgspiceSubckt(inv);
  EXPECT_NE(text.find("sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18"), std::string::npos) << text;
}

TEST(Netlist, HdReadFromItsCdlWithTheKitsStressParameters) {
  const CellLibrary& hd = test::kit().library("hd");
  EXPECT_NE(hd.netlistPath.find("/cdl/"), std::string::npos) << hd.netlistPath;
  const Subckt& inv = libraryNetlist(hd).cell("sky130_fd_sc_hd__inv_1");
  ASSERT_EQ(inv.transistors.size(), 2u);
  for (const auto& t : inv.transistors) {
    EXPECT_DOUBLE_EQ(t.l, 0.15);
    EXPECT_DOUBLE_EQ(t.w, t.isPfet() ? 1.0 : 0.65);
    // The CDL's constant on every device (the hd SPICE netlist has none).
    EXPECT_DOUBLE_EQ(t.sa, 0.265);
    EXPECT_DOUBLE_EQ(t.sb, 0.265);
    EXPECT_DOUBLE_EQ(t.sd, 0.28);
  }
  std::string text = toNgspiceSubckt(inv);
  EXPECT_NE(text.find("w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28"), std::string::npos) << text;
  EXPECT_EQ(text.find("topography"), std::string::npos) << text;   // CDL-only parameters dropped

  // --no-stress: the same devices without them, read as the library's devices ask.
  Devices none;
  none.stress = false;
  Kit bare = openKit("sky130A", none);
  const Subckt& plainInv = libraryNetlist(bare.library("hd")).cell("sky130_fd_sc_hd__inv_1");
  for (const auto& t : plainInv.transistors) EXPECT_EQ(t.sa + t.sb + t.sd, 0) << t.name;
  EXPECT_EQ(toNgspiceSubckt(plainInv).find("sa="), std::string::npos);
  EXPECT_EQ(bare.devices.tag(), "_nostress_jct");
  EXPECT_EQ(test::kit().devices.tag(), "_jct");
}

TEST(Netlist, TheKitsTwoModelSets) {
  EXPECT_NE(test::kit().modelLib.find("libs.tech/combined/sky130.lib.spice"), std::string::npos);
  Devices binned;
  binned.models = "binned";
  Kit k = openKit("sky130A", binned);
  EXPECT_NE(k.modelLib.find("libs.tech/ngspice/sky130.lib.spice"), std::string::npos);
  EXPECT_NE(k.spinit.find("libs.tech/ngspice/spinit"), std::string::npos);
  EXPECT_EQ(k.devices.tag(), "_binned_jct");
  EXPECT_EQ(k.devices.flags(), " --models binned");
  Devices wrong;
  wrong.models = "nokit";
  try {
    openKit("sky130A", wrong);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 127);
  }
}

TEST(Netlist, MultiplierAndContinuationsFromCdl) {
  const auto& nl = libraryNetlist(test::kit().library("hdll"));
  const Subckt& buf = nl.cell("sky130_fd_sc_hdll__buf_8");
  double mOut = 0;
  for (const auto& t : buf.transistors) if (t.drain == "X" || t.source == "X") mOut += t.m;
  EXPECT_DOUBLE_EQ(mOut, 16);   // 8 nfet + 8 pfet fingers on the output
}

TEST(Netlist, MalformedNetlistNamesFileAndLine) {
  try {
    parseCellNetlist(".subckt bad A Y VPWR VGND\nM1 Y A VGND VGND nfet_01v8 w=abc l=0.15\n.ends\n", "bad.cdl");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("bad.cdl:2"), std::string::npos) << e.what();
  }
  EXPECT_THROW(parseCellNetlist(".subckt open A Y\n", "open.sp"), Error);
}

TEST(Function, RecognisedFromTransistors) {
  const auto& hd = libraryNetlist(test::kit().library("hd"));
  EXPECT_EQ(recogniseFunction(hd.cell("sky130_fd_sc_hd__nand3_1")).libertyFunction(), "(!A | !B | !C)");
  EXPECT_EQ(recogniseFunction(hd.cell("sky130_fd_sc_hd__xnor2_1")).signature(), "1001");
  auto einv = recogniseFunction(hd.cell("sky130_fd_sc_hd__einvp_1"));
  EXPECT_EQ(einv.libertyFunction(), "(!A)");
  EXPECT_EQ(einv.libertyThreeState(), "(!TE)");
  auto a21oi = recogniseFunction(hd.cell("sky130_fd_sc_hd__a21oi_1"));
  EXPECT_EQ(a21oi.inputs, (std::vector<std::string>{"A1", "A2", "B1"}));
  // a21oi: Y = !((A1&A2) | B1)
  for (unsigned v = 0; v < 8; ++v) {
    bool a1 = v & 1, a2 = v >> 1 & 1, b1 = v >> 2 & 1;
    EXPECT_EQ(a21oi.eval(v), !((a1 && a2) || b1) ? Logic::One : Logic::Zero) << v;
  }
}

TEST(Function, HdAndHdllTwinsAgreeOnTheMissionSet) {
  auto libs = selectLibraries(test::kit(), "hd,hdll");
  auto twins = findTwins(libs, readCellList(test::casePath("cells.txt")));
  ASSERT_EQ(twins.size(), 10u);
  for (const auto& t : twins) {
    EXPECT_TRUE(t.noteByLib.empty()) << t.requested;
    auto fa = recogniseFunction(libraryNetlist(*libs[0]).cell(t.cellByLib.at("hd")));
    auto fb = recogniseFunction(libraryNetlist(*libs[1]).cell(t.cellByLib.at("hdll")));
    EXPECT_EQ(fa.signature(), fb.signature()) << t.requested;
  }
}

// The function from the transistors agrees with the kit's functional Verilog model for
// every mission cell of both libraries; a wrong function is caught and named.
TEST(Function, AgreesWithTheKitsVerilogModel) {
  auto libs = selectLibraries(test::kit(), "hd,hdll");
  auto twins = findTwins(libs, readCellList(test::casePath("cells.txt")));
  std::string work = test::scratchDir("verilog_model");
  for (const auto& t : twins)
    for (const auto* lib : libs) {
      const std::string& name = t.cellByLib.at(lib->name);
      auto fn = recogniseFunction(libraryNetlist(*lib).cell(name));
      EXPECT_NO_THROW(crossCheckWithVerilog(*lib, name, fn, work)) << name;
    }
  const CellLibrary& hd = test::kit().library("hd");
  auto fn = recogniseFunction(libraryNetlist(hd).cell("sky130_fd_sc_hd__nand3_1"));
  fn.truth[7] = Logic::One;   // planted: nand3 high with every input high
  try {
    crossCheckWithVerilog(hd, "sky130_fd_sc_hd__nand3_1", fn, work);
    ADD_FAILURE() << "a wrong function passed the Verilog cross-check";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("A=1 B=1 C=1"), std::string::npos) << e.what();
  }
}

TEST(Arcs, NonUnateArcsSplitByWhen) {
  const auto& hd = libraryNetlist(test::kit().library("hd"));
  auto arcs = enumerateArcs(recogniseFunction(hd.cell("sky130_fd_sc_hd__xnor2_1")));
  ASSERT_EQ(arcs.size(), 4u);   // A and B, each in two side states
  int pos = 0, neg = 0;
  for (const auto& a : arcs) {
    EXPECT_FALSE(a.when.empty());
    (a.timingSense == "positive_unate" ? pos : neg)++;
  }
  EXPECT_EQ(pos, 2);
  EXPECT_EQ(neg, 2);
  auto mux = enumerateArcs(recogniseFunction(hd.cell("sky130_fd_sc_hd__mux2i_1")));
  int selectArcs = 0;
  for (const auto& a : mux) if (a.relatedPin == "S") { ++selectArcs; EXPECT_FALSE(a.when.empty()); }
  EXPECT_EQ(selectArcs, 2);
  auto einv = enumerateArcs(recogniseFunction(hd.cell("sky130_fd_sc_hd__einvp_1")));
  int tri = 0;
  for (const auto& a : einv) tri += a.isThreeState();
  EXPECT_EQ(tri, 2);
}

// An input with several sensitising states gives one arc per state, each with its `when`, whether
// or not the sense changes (issue 43: o21ai_2's B1 was one table, with A1=1 A2=0, for all three
// states); one state gives one arc without `when`. For every mission cell of both libraries the
// arcs of an input hold each sensitising state of the function once.
TEST(Arcs, EverySensitisingStateHasItsOwnArc) {
  const auto& hd = libraryNetlist(test::kit().library("hd"));
  auto o21 = enumerateArcs(recogniseFunction(hd.cell("sky130_fd_sc_hd__o21ai_2")));
  std::vector<std::string> b1;
  for (const auto& a : o21)
    if (a.relatedPin == "B1") {
      b1.push_back(a.when);
      EXPECT_EQ(a.timingSense, "negative_unate");
      EXPECT_EQ(a.sensitisingWhen, a.when);
    } else {
      EXPECT_TRUE(a.when.empty()) << a.name();   // A1 and A2: one state each (B1=1, the other A low)
    }
  EXPECT_EQ(b1, (std::vector<std::string>{"A1&!A2", "!A1&A2", "A1&A2"}));
  for (const char* lib : {"hd", "hdll"}) {
    const CellLibrary& L = test::kit().library(lib);
    for (const auto& name : readCellList(test::casePath("cells.txt"))) {
      const Subckt& cell = libraryNetlist(L).cell(L.fullCellName(name));
      CellFunction f = recogniseFunction(cell);
      auto arcs = enumerateArcs(f);
      for (size_t i = 0; i < f.inputs.size(); ++i) {
        std::set<std::map<std::string, int>> states;
        size_t n = 0;
        for (const auto& a : arcs)
          if (a.relatedPin == f.inputs[i] && !a.isThreeState()) {
            states.insert(a.sideInputs);
            ++n;
          }
        size_t sensitising = 0;
        for (unsigned v = 0; v < (1u << f.inputs.size()); ++v) {
          if (v >> i & 1) continue;
          Logic lo = f.eval(v), hi = f.eval(v | (1u << i));
          bool driven = (lo == Logic::Zero || lo == Logic::One) && (hi == Logic::Zero || hi == Logic::One);
          sensitising += driven && lo != hi;
        }
        EXPECT_EQ(states.size(), n) << cell.name << " " << f.inputs[i];   // no state twice
        EXPECT_EQ(n, sensitising) << cell.name << " " << f.inputs[i];
        for (const auto& a : arcs)
          if (a.relatedPin == f.inputs[i] && !a.isThreeState()) {
            EXPECT_EQ(a.when.empty(), n == 1) << a.name();
          }
      }
    }
  }
}

// hd and hdll inv_1 both switch in ngspice through the project's own netlist writer.
TEST(Simulation, HdAndHdllInverterSwitch) {
  test::SimFixture fx("inv_switch");
  for (const char* lib : {"hd", "hdll"}) {
    const CellLibrary& L = test::kit().library(lib);
    const Subckt& inv = libraryNetlist(L).cell(L.fullCellName("inv_1"));
    ArcSimSetup setup;
    setup.cell = &inv;
    setup.arc = enumerateArcs(recogniseFunction(inv)).front();
    setup.corner.vdd = 1.8;
    setup.corner.thresholds = liberateStyleThresholds();
    auto v = simulateArc(setup, {{20e-12, 5e-15}}, fx.ctx);
    ASSERT_EQ(v.size(), 1u);
    // A 1.8 V inverter with 5 fF: tens of ps, never ns, never zero.
    EXPECT_GT(v[0].cellFall, 3e-12) << lib;
    EXPECT_LT(v[0].cellFall, 100e-12) << lib;
    EXPECT_GT(v[0].cellRise, 3e-12) << lib;
    EXPECT_LT(v[0].cellRise, 150e-12) << lib;
    // Input capacitance of a 0.65/1.0 um inverter: 1.5 to 4 fF.
    EXPECT_GT(v[0].riseCapacitance, 1.0e-15) << lib;
    EXPECT_LT(v[0].riseCapacitance, 4e-15) << lib;
  }
}
