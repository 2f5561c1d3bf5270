// Each extracted device's BSIM4 length-of-diffusion stress (sa, sb, sd), measured on the
// kit's GDS (kit/gds, kit/layout_stress) and written into the extracted netlist.
#include "kit/extraction.hpp"
#include "kit/gds.hpp"
#include "kit/layout_stress.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cmath>
#include <functional>
#include <tuple>

using namespace obleff;
using obleff::test::errorId;

namespace {

const std::vector<std::string> kMission = {"inv_1",   "inv_2",   "nand2_1", "nand3_1", "nor2_1",
                                           "nor2_4",  "a21oi_1", "o21ai_2", "mux2i_1", "xnor2_1",
                                           "buf_1",   "buf_8",   "einvp_1"};

// The mission cells of a library extracted once per test binary (one Magic run), read
// straight from the cache: the netlist as extraction wrote it, whatever the kit's devices.
const Subckt& extracted(const CellLibrary& lib, const std::string& shortName) {
  static std::map<std::string, CellNetlist> memo;
  std::string cell = lib.fullCellName(shortName);
  auto it = memo.find(cell);
  if (it == memo.end()) {
    std::vector<std::string> names;
    for (const auto& m : kMission) names.push_back(lib.fullCellName(m));
    auto paths = extractCells(test::kit(), lib, names, test::scratchDir("layout_stress"));
    for (size_t k = 0; k < names.size(); ++k) memo[names[k]] = readCellNetlist(paths[k]);
    it = memo.find(cell);
  }
  return it->second.cell(cell);
}

// The device on a gate net (of a width, where the net drives several).
const Transistor& device(const Subckt& s, const std::string& gate, bool pfet, double w = 0) {
  for (const auto& t : s.transistors)
    if (t.gate == gate && t.isPfet() == pfet && (w == 0 || std::abs(t.w - w) < 1e-9)) return t;
  throw std::runtime_error("no " + std::string(pfet ? "pfet" : "nfet") + " on " + gate + " in " + s.name);
}

// A Magic .ext device line for a netlist device whose gate marker is at (x, y) um, in
// sky130A's 0.005 um units, as Magic 8.3 writes them.
std::string extLine(const Transistor& t, double x, double y) {
  auto u = [](double um) { return std::llround(um / 0.005); };
  auto a = [](double um2) { return std::llround(um2 / 0.005 / 0.005); };
  return fmt::format("device msubckt {} {} {} {} {} l={} w={} \"{}\" \"{}\" {} 0 \"{}\" {} {},{} \"{}\" {} {},{}\n",
                     t.model, u(x), u(y), u(x) + 1, u(y) + 1, u(t.l), u(t.w), t.bulk, t.gate, 2 * u(t.l), t.source,
                     u(t.w), a(t.as), u(t.ps), t.drain, u(t.w), a(t.ad), u(t.pd));
}

} // namespace

TEST(LayoutStress, GdsReaderGivesTheCellsShapesInMicrons) {
  const GdsLibrary& hd = readGds(test::kit().library("hd").gdsPath);
  EXPECT_DOUBLE_EQ(hd.dbuMicrons, 0.001);
  EXPECT_EQ(&readGds(test::kit().library("hd").gdsPath), &hd);   // read once
  const GdsStructure& inv = hd.structure("sky130_fd_sc_hd__inv_1");
  ASSERT_EQ(inv.polygons(65, 20).size(), 2u);   // n and p diffusion
  ASSERT_EQ(inv.polygons(66, 20).size(), 1u);   // one poly shape, both gates
  EXPECT_TRUE(inv.references.empty());
  // The met1 rails are PATHs (flush ends, 0.48 um wide): one rectangle each.
  bool rail = false;
  for (const auto& p : inv.polygons(68, 20)) {
    double x0 = 1e9, y0 = 1e9, x1 = -1e9, y1 = -1e9;
    for (const auto& q : p.points) {
      x0 = std::min(x0, q.x); x1 = std::max(x1, q.x); y0 = std::min(y0, q.y); y1 = std::max(y1, q.y);
    }
    rail = rail || (std::abs(x0) < 1e-9 && std::abs(x1 - 1.38) < 1e-9 && std::abs(y0 - 2.48) < 1e-9 &&
                    std::abs(y1 - 2.96) < 1e-9);
  }
  EXPECT_TRUE(rail);
  std::string m;
  EXPECT_EQ(errorId([&] { hd.structure("sky130_fd_sc_hd__nand7_1"); }, &m), 175);
  EXPECT_NE(m.find("sky130_fd_sc_hd__nand7_1"), std::string::npos) << m;
}

TEST(LayoutStress, MalformedGdsIsAnErrorNamingTheFileAndOffset) {
  std::string dir = test::scratchDir("bad_gds");
  // HEADER (version 600), then a record claiming 3 bytes: odd and shorter than its header.
  std::string bad = dir + "/short_record.gds";
  writeFileAtomic(bad, std::string("\x00\x06\x00\x02\x02\x58\x00\x03\x01\x02", 10));
  std::string m;
  EXPECT_EQ(errorId([&] { readGds(bad); }, &m), 173);
  EXPECT_NE(m.find(bad), std::string::npos) << m;
  EXPECT_NE(m.find("byte offset 6"), std::string::npos) << m;
  // The kit's file cut short: the last record runs past the end, or ENDLIB never comes.
  std::string cut = dir + "/truncated.gds";
  writeFileAtomic(cut, readFile(test::kit().library("hd").gdsPath).substr(0, 100001));
  EXPECT_EQ(errorId([&] { readGds(cut); }, &m), 173);
  EXPECT_NE(m.find(cut), std::string::npos) << m;
  EXPECT_NE(m.find("byte offset"), std::string::npos) << m;
  // A structure that places others is refused, not read as if it had no devices.
  EXPECT_EQ(errorId([&] { layoutGates(test::kit().library("hd").gdsPath, "sky130_fd_sc_hd__macro_sparecell"); }, &m),
            176);
  EXPECT_NE(m.find("sky130_fd_sc_hd__macro_sparecell"), std::string::npos) << m;
}

TEST(LayoutStress, HdInverterDevicesSit0p26FromBothDiffusionEdges) {
  const Subckt& inv = extracted(test::kit().library("hd"), "inv_1");
  ASSERT_EQ(inv.transistors.size(), 2u);
  for (const auto& t : inv.transistors) {
    EXPECT_NEAR(t.sa, 0.26, 1e-9) << t.name;
    EXPECT_NEAR(t.sb, 0.26, 1e-9) << t.name;
    EXPECT_EQ(t.sd, 0) << t.name;   // one gate per diffusion
  }
}

TEST(LayoutStress, HdllInverterDevicesFromTheirLayout) {
  const Subckt& inv = extracted(test::kit().library("hdll"), "inv_1");
  // Measured on the hdll GDS: the nfet's diffusion reaches 0.31 um left of its gate and 0.26 um
  // right; the pfet's (l = 0.18) 0.27 um on both sides.
  const Transistor& n = device(inv, "A", false);
  EXPECT_NEAR(n.sa, 0.31, 1e-9);
  EXPECT_NEAR(n.sb, 0.26, 1e-9);
  const Transistor& p = device(inv, "A", true);
  EXPECT_DOUBLE_EQ(p.l, 0.18);
  EXPECT_NEAR(p.sa, 0.27, 1e-9);
  EXPECT_NEAR(p.sb, 0.27, 1e-9);
}

TEST(LayoutStress, Nand2StackedDevicesSeeTheirContactSideAndTheOtherGate) {
  // Measured: each device of a two-stack has its contact side (hd 0.26 um; hdll nfet 0.31,
  // pfet 0.27) and across the other gate to the far edge (hd 0.68 = 0.27 spacing + 0.15 gate
  // + 0.26; hdll nfet 0.73, pfet 0.74); sd is the spacing between the two gates.
  struct Want { const char* lib; bool pfet; double near, far, sd; };
  for (const Want& w : {Want{"hd", false, 0.26, 0.68, 0.27}, Want{"hd", true, 0.26, 0.68, 0.27},
                        Want{"hdll", false, 0.31, 0.73, 0.27}, Want{"hdll", true, 0.27, 0.74, 0.29}}) {
    const Subckt& nand = extracted(test::kit().library(w.lib), "nand2_1");
    const Transistor& b = device(nand, "B", w.pfet);   // left gate: contact side low
    const Transistor& a = device(nand, "A", w.pfet);   // right gate: contact side high
    SCOPED_TRACE(std::string(w.lib) + (w.pfet ? " pfet" : " nfet"));
    EXPECT_NEAR(b.sa, w.near, 1e-9);
    EXPECT_NEAR(b.sb, w.far, 1e-9);
    EXPECT_NEAR(a.sa, w.far, 1e-9);
    EXPECT_NEAR(a.sb, w.near, 1e-9);
    EXPECT_NEAR(a.sd, w.sd, 1e-9);
    EXPECT_NEAR(b.sd, w.sd, 1e-9);
  }
}

TEST(LayoutStress, IrregularDiffusionTakesBsim4sEffectiveLength) {
  // hd einvp_1's nfet on TE at x 0.87-1.02 um: its diffusion is L-shaped, reaching x 0.135 for
  // 0.42 um of the width and x 0.62 for the other 0.23 um. BSIM4's irregular-LOD rule:
  // 1/(sa + L/2) = (0.42/0.65)/(0.735 + 0.075) + (0.23/0.65)/(0.25 + 0.075).
  double want = 1.0 / ((0.42 / 0.65) / (0.735 + 0.075) + (0.23 / 0.65) / (0.25 + 0.075)) - 0.075;
  const Transistor& t = device(extracted(test::kit().library("hd"), "einvp_1"), "TE", false, 0.65);
  EXPECT_NEAR(t.sa, want, 1e-6);   // 0.455088 um
  EXPECT_NEAR(t.sb, 1.145, 1e-9);
}

TEST(LayoutStress, EveryMissionDeviceGetsItsOwnStressAndItsGatesWidthAndLength) {
  for (const auto* lib : selectLibraries(test::kit(), "hd,hdll"))
    for (const auto& m : kMission) {
      const Subckt& ext = extracted(*lib, m);
      const Subckt& plain = libraryNetlist(*lib).cell(lib->fullCellName(m));
      SCOPED_TRACE(ext.name);
      std::vector<std::tuple<double, double>> wlGates, wlExt, wlPlain;
      std::vector<std::tuple<double, double, double>> stressGates, stressExt;
      for (const auto& g : layoutGates(lib->gdsPath, ext.name)) {
        wlGates.emplace_back(g.w, g.l);
        stressGates.emplace_back(g.sa, g.sb, g.sd);
      }
      for (const auto& t : ext.transistors) {
        EXPECT_GT(t.sa, 0.2) << t.name;   // no device sits closer than 0.26 um to its diffusion's edge
        EXPECT_GT(t.sb, 0.2) << t.name;
        EXPECT_LT(std::max(t.sa, t.sb), 5.1) << t.name;   // buf_8's 11-gate diffusions are the longest
        wlExt.emplace_back(t.w, t.l);
        stressExt.emplace_back(t.sa, t.sb, t.sd);
      }
      for (const auto& t : plain.transistors)
        for (int k = 0; k < static_cast<int>(std::lround(t.m)); ++k) wlPlain.emplace_back(t.w, t.l);
      auto sorted = [](auto v) {
        std::sort(v.begin(), v.end());
        return v;
      };
      // One device per gate, each with its gate's w, l and stress: the netlist's devices.
      EXPECT_EQ(sorted(wlGates), sorted(wlExt));
      EXPECT_EQ(sorted(stressGates), sorted(stressExt));
      EXPECT_EQ(sorted(wlGates), sorted(wlPlain));
    }
}

TEST(LayoutStress, ExtractedNetlistReadsBackAsWritten) {
  const CellLibrary& hd = test::kit().library("hd");
  extracted(hd, "nand2_1");   // in the cache now
  std::string path = extractCell(test::kit(), hd, "sky130_fd_sc_hd__nand2_1", test::scratchDir("layout_stress"));
  std::string text = readFile(path);
  ASSERT_EQ(text[0], '*');   // one comment line: Magic's version, the layout and the GDS
  EXPECT_EQ(toNgspiceSubckt(readCellNetlist(path).cell("sky130_fd_sc_hd__nand2_1")), text.substr(text.find('\n') + 1));
  EXPECT_NE(text.find(" sa=0.26 sb=0.68 sd=0.27"), std::string::npos) << text;
}

TEST(LayoutStress, MagicPositionsPickTheGateAndOneOutsideEveryGateIsAnError) {
  const CellLibrary& hd = test::kit().library("hd");
  const Subckt& nand = extracted(hd, "nand2_1");
  auto gates = layoutGates(hd.gdsPath, nand.name);
  std::string dir = test::scratchDir("ext_positions");
  // A .ext of the cell's devices in reverse order, each at the point layoutGates gives for
  // the gate of its w and stress: matching must undo the order.
  std::string ext = "scale 1000 1 500000\n";
  for (auto t = nand.transistors.rbegin(); t != nand.transistors.rend(); ++t)
    for (const auto& g : gates)
      if (std::abs(g.w - t->w) < 1e-9 && std::abs(g.sa - t->sa) < 1e-9) ext += extLine(*t, g.x, g.y);
  writeFileAtomic(dir + "/good.ext", ext);
  Subckt s = withoutStress(nand);
  applyLayoutStress(s, dir + "/good.ext", hd.gdsPath);
  for (size_t k = 0; k < s.transistors.size(); ++k) {
    EXPECT_DOUBLE_EQ(s.transistors[k].sa, nand.transistors[k].sa) << s.transistors[k].name;
    EXPECT_DOUBLE_EQ(s.transistors[k].sb, nand.transistors[k].sb) << s.transistors[k].name;
    EXPECT_DOUBLE_EQ(s.transistors[k].sd, nand.transistors[k].sd) << s.transistors[k].name;
  }
  // The first device moved to the cell's corner, on no diffusion.
  std::string first = extLine(nand.transistors[0], 0.02, 0.02);
  std::string moved = "scale 1000 1 500000\n" + first;
  for (size_t k = 1; k < nand.transistors.size(); ++k)
    for (const auto& g : gates)
      if (std::abs(g.w - nand.transistors[k].w) < 1e-9 && std::abs(g.sa - nand.transistors[k].sa) < 1e-9)
        moved += extLine(nand.transistors[k], g.x, g.y);
  writeFileAtomic(dir + "/outside.ext", moved);
  s = withoutStress(nand);
  std::string m;
  EXPECT_EQ(errorId([&] { applyLayoutStress(s, dir + "/outside.ext", hd.gdsPath); }, &m), 183);
  for (const std::string& part : {nand.name, nand.transistors[0].name, dir + "/outside.ext", hd.gdsPath})
    EXPECT_NE(m.find(part), std::string::npos) << part << " not in: " << m;
  // A device placed on a gate of another width: the layouts differ.
  const Transistor& n = device(nand, "A", false);
  const Transistor& p = device(nand, "A", true);
  double px = 0, py = 0;
  for (const auto& g : gates)
    if (std::abs(g.w - 1.0) < 1e-9) std::tie(px, py) = std::make_pair(g.x, g.y);
  writeFileAtomic(dir + "/wrong_gate.ext", "scale 1000 1 500000\n" + extLine(n, px, py) + extLine(p, 0.9, 2.0));
  Subckt two = nand;
  two.transistors = {n, p};
  EXPECT_EQ(errorId([&] { applyLayoutStress(two, dir + "/wrong_gate.ext", hd.gdsPath); }, &m), 184);
  EXPECT_NE(m.find(n.name), std::string::npos) << m;
  // A device with no line of its own in the .ext.
  writeFileAtomic(dir + "/missing.ext", "scale 1000 1 500000\n" + extLine(n, 0.9, 0.56));
  EXPECT_EQ(errorId([&] { applyLayoutStress(two, dir + "/missing.ext", hd.gdsPath); }, &m), 182);
  EXPECT_NE(m.find(p.name), std::string::npos) << m;
}
