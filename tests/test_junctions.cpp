// Junction geometry on every device: the kit's schematic convention on plain netlists, an
// extraction's own (none left at zero) on extracted ones, and what reaches ngspice, in microns.
#include "char/arcs.hpp"
#include "char/characterize.hpp"
#include "char/shunts.hpp"
#include "kit/netlist.hpp"
#include "kit/twins.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>

using namespace obleff;

namespace {

const Transistor& deviceNamed(const Subckt& s, const std::string& name) {
  for (const auto& t : s.transistors)
    if (t.name == name) return t;
  throw std::runtime_error("no device " + name + " in " + s.name);
}

// One parameter of every `.model nshort_model.N` card of the kit's nfet_01v8 (continuous
// models); the bins must agree, else the test's arithmetic below would not hold.
double nfetCardParameter(const std::string& key) {
  std::string dir = test::kit().modelLib.substr(0, test::kit().modelLib.rfind('/'));
  std::string text = readFile(dir + "/continuous/models_fet.spice");
  size_t begin = text.find(".subckt  sky130_fd_pr__nfet_01v8  ");
  size_t end = text.find(".ends", begin);
  if (begin == std::string::npos || end == std::string::npos) throw std::runtime_error("no nfet_01v8 subckt in " + dir);
  std::regex re("[+ ]" + key + R"( = ([-0-9.Ee+]+))");
  std::string part = text.substr(begin, end - begin);
  double value = std::nan("");
  for (std::sregex_iterator it(part.begin(), part.end(), re), stop; it != stop; ++it) {
    double v = std::stod((*it)[1]);
    if (!std::isnan(value) && v != value) throw std::runtime_error("nfet_01v8 bins differ in " + key);
    value = v;
  }
  if (std::isnan(value)) throw std::runtime_error("nfet_01v8 has no " + key);
  return value;
}

// Runs a deck of the test's own beside the kit's spinit; returns every "J name value" line.
std::map<std::string, double> runOwnDeck(const std::string& name, const std::string& body) {
  std::string dir = test::scratchDir("junctions_" + name);
  std::filesystem::copy_file(test::kit().spinit, dir + "/.spiceinit", std::filesystem::copy_options::overwrite_existing);
  writeFileAtomic(dir + "/.spiceinit", readFile(dir + "/.spiceinit") + "\nset num_threads=1\n");
  writeFileAtomic(dir + "/deck.sp", "* " + name + "\n.lib " + test::kit().modelLib + " tt\n" + body + "\n.end\n");
  auto [rc, out] = runCommand("cd " + shellQuote(dir) + " && ngspice deck.sp 2>&1");
  EXPECT_EQ(rc, 0) << out;
  std::map<std::string, double> values;
  std::istringstream in(out);
  std::string line;
  while (std::getline(in, line)) {
    auto w = splitWhitespace(line);
    if (w.size() == 3 && w[0] == "J") values[w[1]] = std::stod(w[2]);
  }
  return values;
}

} // namespace

TEST(Junctions, PlainDevicesTakeTheKitsSchematicConvention) {
  // The kit's xschem symbols: int((nf+1)/2) W/nf 0.29 and 2 int((nf+1)/2) (W/nf + 0.29); nf = 1.
  const Subckt& inv = libraryNetlist(test::kit().library("hd")).cell("sky130_fd_sc_hd__inv_1");
  for (const auto& t : inv.transistors) {
    EXPECT_DOUBLE_EQ(t.ad, 0.29 * t.w) << t.name;
    EXPECT_DOUBLE_EQ(t.as, 0.29 * t.w) << t.name;
    EXPECT_DOUBLE_EQ(t.pd, 2 * (t.w + 0.29)) << t.name;
    EXPECT_DOUBLE_EQ(t.ps, 2 * (t.w + 0.29)) << t.name;
  }
  std::string text = toNgspiceSubckt(inv);
  EXPECT_NE(text.find("sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"), std::string::npos)
      << text;
  // A multiplied device: each of its m copies has one finger's junctions.
  const Subckt& nor = libraryNetlist(test::kit().library("hdll")).cell("sky130_fd_sc_hdll__nor2_4");
  for (const auto& t : nor.transistors) {
    EXPECT_EQ(t.m, 4) << t.name;
    EXPECT_DOUBLE_EQ(t.ad, 0.29 * t.w) << t.name;
  }
  // Geometry a netlist gives is kept.
  Subckt given = inv;
  given.transistors[0].ad = 0.5;
  given = withSchematicJunctions(given);
  EXPECT_DOUBLE_EQ(given.transistors[0].ad, 0.5);
}

TEST(Junctions, ADeviceWithoutJunctionGeometryIsRefused) {
  CellNetlist nl = parseCellNetlist(
      ".subckt bare A Y VGND VNB VPB VPWR\nM1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15\n"
      "M2 Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0 pd=2.58 ps=0\n.ends\n", "bare.cdl");
  try {
    toNgspiceSubckt(nl.cell("bare"));
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 158);
    EXPECT_NE(std::string(e.what()).find("device M1"), std::string::npos) << e.what();
  }
  // M2's source alone is bare: refused too, by its side.
  Subckt one = nl.cell("bare");
  one.transistors.erase(one.transistors.begin());
  try {
    toNgspiceSubckt(one);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("device M2 has a source junction"), std::string::npos) << e.what();
  }
  // Only a perimeter (a junction along a narrow diffusion) is geometry.
  one.transistors[0].as = 0;
  one.transistors[0].ps = 0.5;
  EXPECT_NO_THROW(toNgspiceSubckt(one));
}

TEST(Junctions, AZeroJunctionOfAnExtractionIsSplitWithItsNode) {
  // Y is one p diffusion shared by X0 (w=1) and X1 (w=3), which Magic gave wholly to X0; the
  // n diffusion on Y is another junction and keeps its own numbers, as does VPWR's.
  CellNetlist nl = parseCellNetlist(
      ".subckt ext A B Y VGND VNB VPB VPWR\n"
      "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.4 as=0.26 pd=4 ps=2.52\n"
      "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.78 as=0 pd=6.52 ps=0\n"
      "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82\n"
      ".ends\n", "ext.spice");
  Subckt s = withSharedJunctionsSplit(nl.cell("ext"));
  const Transistor &x0 = deviceNamed(s, "X0"), &x1 = deviceNamed(s, "X1"), &x2 = deviceNamed(s, "X2");
  EXPECT_DOUBLE_EQ(x0.ad, 0.1);    // 0.4 x 1/4
  EXPECT_DOUBLE_EQ(x1.as, 0.3);    // 0.4 x 3/4
  EXPECT_DOUBLE_EQ(x0.pd, 1.0);
  EXPECT_DOUBLE_EQ(x1.ps, 3.0);
  EXPECT_DOUBLE_EQ(x0.as, 0.26);   // VPWR's junctions were never zero: Magic's own split stays
  EXPECT_DOUBLE_EQ(x1.ad, 0.78);
  EXPECT_DOUBLE_EQ(x2.ad, 0.169);  // the n junction on Y
  EXPECT_NO_THROW(toNgspiceSubckt(s));
  // The widths the other way round: the larger share follows the wider device.
  CellNetlist swapped = parseCellNetlist(
      ".subckt ext A B Y VPB VPWR\n"
      "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.4 as=0.26 pd=4 ps=2.52\n"
      "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.78 as=0 pd=6.52 ps=0\n.ends\n", "ext.spice");
  Subckt t = withSharedJunctionsSplit(swapped.cell("ext"));
  EXPECT_DOUBLE_EQ(deviceNamed(t, "X0").ad, 0.3);
  EXPECT_DOUBLE_EQ(deviceNamed(t, "X1").as, 0.1);
  // A node without any junction geometry: the extraction lost it.
  CellNetlist lost = parseCellNetlist(
      ".subckt lost A Y VGND VNB\nX0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0 pd=1 ps=0\n"
      "X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0.1 pd=0 ps=1\n.ends\n", "lost.spice");
  try {
    withSharedJunctionsSplit(lost.cell("lost"));
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 159);
    EXPECT_NE(std::string(e.what()).find("node n1"), std::string::npos) << e.what();
  }
}

// What toNgspiceSubckt writes reaches BSIM4 in microns (scale=1u: areas in um^2): at the model's
// own tnom the reverse current of a drain junction grows by exactly jss x its added area and
// jsws x its added perimeter (jss, jsws read from the kit's model card), and a device without
// geometry shows BSIM4's fixed 1e-14 A, which the test can tell apart at -40 C.
TEST(Junctions, GeometryReachesTheDeckInMicronsAndTheDefaultIsTellableApart) {
  const double jss = nfetCardParameter("jss"), jsws = nfetCardParameter("jsws"), njs = nfetCardParameter("njs");
  const double tnom = nfetCardParameter("tnom");
  const double vd = 0.2;
  int made = 0;
  auto device = [&made](double ad, double pd) {
    Subckt s;
    s.name = fmt::format("dev{}", made++);
    s.pins = {"D", "G", "S", "B"};
    Transistor t;
    t.name = "M0";
    t.drain = "D"; t.gate = "G"; t.source = "S"; t.bulk = "B";
    t.model = "sky130_fd_pr__nfet_01v8";
    t.w = 0.65; t.l = 0.15;
    t.ad = ad; t.pd = pd; t.as = 0.17; t.ps = 1.82;
    t.sa = t.sb = 0.265; t.sd = 0.28;
    s.transistors.push_back(t);
    return s;
  };
  std::vector<Subckt> devs = {device(0.17, 1.82), device(0.34, 1.82), device(0.17, 2.82)};
  std::string body;
  for (size_t k = 0; k < devs.size(); ++k)
    body += toNgspiceSubckt(devs[k]) + fmt::format("X{} d 0 0 b{} {}\nVb{} b{} 0 0\n", k, k, devs[k].name, k, k);
  // The same device as the kit's netlists gave it: no ad, as, pd, ps.
  body += "Xbare d 0 0 bbare sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28\nVbbare bbare 0 0\n";
  body += fmt::format("Vd d 0 {}\n.control\noption gmin=1e-21 abstol=1e-24 reltol=1e-6\n", vd);
  for (double temp : {tnom, 25.0, -40.0})
    body += fmt::format("set temp={}\nop\necho J i0_{} $&i(vb0)\necho J i1_{} $&i(vb1)\necho J i2_{} $&i(vb2)\n"
                        "echo J bare_{} $&i(vbbare)\n", temp, temp, temp, temp, temp);
  body += "quit\n.endc";
  auto j = runOwnDeck("units", body);
  auto at = [&](const std::string& what, double temp) {
    std::string key = what + "_" + fmt::format("{}", temp);
    if (!j.count(key)) throw std::runtime_error("the deck printed no " + key);
    return std::abs(j.at(key));
  };
  // Reverse bias: I = Is (1 - exp(-V / (njs Vt))), Vt at tnom.
  const double vt = 8.617333e-5 * (tnom + 273.15);
  const double reverse = 1 - std::exp(-vd / (njs * vt));
  const double perArea = at("i1", tnom) - at("i0", tnom), perPerimeter = at("i2", tnom) - at("i0", tnom);
  std::cout << fmt::format("junction current at {} C: {:.4g} A (+0.17 um^2: {:.4g}, expected {:.4g}; +1 um: {:.4g}, "
                           "expected {:.4g}); 25 C {:.4g} A, -40 C {:.4g} A; without geometry {:.4g} / {:.4g} A\n",
                           tnom, at("i0", tnom), perArea, 0.17e-12 * jss * reverse, perPerimeter, 1e-6 * jsws * reverse,
                           at("i0", 25), at("i0", -40), at("bare", 25), at("bare", -40));
  EXPECT_NEAR(perArea, 0.17e-12 * jss * reverse, 0.02 * 0.17e-12 * jss) << "0.17 um^2 more area";
  EXPECT_NEAR(perPerimeter, 1e-6 * jsws * reverse, 0.02 * 1e-6 * jsws) << "1 um more perimeter";
  // With geometry the junction's current is its own and falls with temperature; without, it is
  // BSIM4's fixed default at every temperature.
  EXPECT_LT(at("i0", 25), 1e-15);
  EXPECT_LT(at("i0", -40), 1e-17);
  EXPECT_GT(at("i0", 25) / at("i0", -40), 100);
  for (double temp : {25.0, -40.0}) {
    EXPECT_GT(at("bare", temp), 0.95e-14) << temp;
    EXPECT_LT(at("bare", temp), 1.05e-14) << temp;
  }
}

namespace {

// The cell's devices as this test writes them, for its own decks: with the geometry the
// netlist gives, or without any (as the kit's netlists come).
std::string ownSubckt(const Subckt& s, bool geometry) {
  std::string out = ".subckt own_" + s.name;
  for (const auto& p : s.pins) out += " " + p;
  out += "\n";
  for (const auto& t : s.transistors) {
    out += fmt::format("X{} {} {} {} {} {} w={} l={} m={} sa={} sb={} sd={}", t.name, t.drain, t.gate, t.source, t.bulk,
                       t.model, t.w, t.l, t.m, t.sa, t.sb, t.sd);
    if (geometry) out += fmt::format(" ad={} as={} pd={} ps={}", t.ad, t.as, t.pd, t.ps);
    out += "\n";
  }
  return out + ".ends\n";
}

// Every static state of a cell whose inputs are `inputs`, each in its own copy with its own
// supply: the current each supply source gives (A), by state ("A=1 B=0 ...").
std::map<std::string, double> ownStateCurrents(const Subckt& s, const std::vector<std::string>& inputs, bool geometry,
                                               double vdd, double temperature, const std::string& options) {
  std::string body = ownSubckt(s, geometry) + fmt::format("Vhi hi 0 {}\n", vdd);
  std::vector<std::string> states;
  for (unsigned v = 0; v < (1u << inputs.size()); ++v) {
    std::string state, pins;
    for (size_t i = 0; i < inputs.size(); ++i) state += (i ? " " : "") + inputs[i] + "=" + std::to_string(v >> i & 1);
    for (const auto& p : s.pins) {
      auto it = std::find(inputs.begin(), inputs.end(), p);
      if (p == "VPWR" || p == "VPB") pins += fmt::format(" vdd{}", v);
      else if (p == "VGND" || p == "VNB") pins += " 0";
      else if (it != inputs.end()) pins += (v >> (it - inputs.begin()) & 1) ? " hi" : " 0";
      else pins += fmt::format(" out{}", v);
    }
    body += fmt::format("X{}{} own_{}\nVdd{} vdd{} 0 {}\n", v, pins, s.name, v, v, vdd);
    states.push_back(state);
  }
  body += fmt::format(".control\noption {}\nset temp={}\nop\n", options, temperature);
  for (size_t v = 0; v < states.size(); ++v) body += fmt::format("echo J s{} $&i(vdd{})\n", v, v);
  body += "quit\n.endc";
  auto j = runOwnDeck(fmt::format("{}_{}_{}", s.name, geometry ? "geometry" : "bare", temperature), body);
  std::map<std::string, double> out;
  for (size_t v = 0; v < states.size(); ++v) {
    std::string key = fmt::format("s{}", v);
    if (!j.count(key)) throw std::runtime_error("the own deck printed no " + key);
    out[states[v]] = -j.at(key);
  }
  return out;
}

} // namespace

// A mission cell's leakage_power, as char writes it, is its devices' own: at -40 C and 0.2 V every
// state lies far below one default junction's 1e-14 A and far below its own 25 C value, while the
// test's own deck of the same devices without geometry shows the default; at 25 C, where a
// supply source resolves it, each state agrees with the test's own deck of the devices with their
// geometry. The planted fault tests/faults/junctions_of_one_device_dropped.patch must fail here.
TEST(Junctions, MissionCellLeakageIsTheDevicesOwnAtMinus40) {
  test::SimFixture f("junction_leakage");
  const CellLibrary& hd = test::kit().library("hd");
  const Subckt& nand = libraryNetlist(hd).cell("sky130_fd_sc_hd__nand3_1");
  const Subckt& inv = libraryNetlist(hd).cell("sky130_fd_sc_hd__inv_1");
  const double vdd = 0.2;
  std::map<double, LibertyCell> at;
  for (double temp : {-40.0, 25.0}) {
    Corner corner;
    corner.vdd = vdd;
    corner.temperature = temp;
    corner.shunts = chooseShunts(inv, corner, f.ctx);
    at[temp].name = nand.name;
    characterizeLeakage(nand, corner, f.ctx, at[temp]);
    ASSERT_EQ(at[temp].leakage.size(), 8u);
  }
  const double oneDefaultJunction = 1e-14 * vdd;   // W: BSIM4's fixed saturation current at VDD
  for (const auto& s : at[-40].leakage) {
    std::cout << fmt::format("hd nand3_1 leakage_power when {} at 0.2 V: -40 C {:.4g} W\n", s.when, s.power);
    EXPECT_LT(s.power, 0.01 * oneDefaultJunction)
        << "caught: leakage_power of " << nand.name << " when " << s.when << " at -40 C: " << s.power << " W";
  }
  EXPECT_GT(*at[25].cellLeakagePower, 100 * *at[-40].cellLeakagePower);
  // The same devices without geometry, in the test's own deck: the default is there to see.
  std::vector<std::string> inputs = {"A", "B", "C"};
  auto bare = ownStateCurrents(nand, inputs, false, vdd, -40, "gmin=1e-15 abstol=1e-16 reltol=1e-5");
  EXPECT_GT(bare.at("A=1 B=1 C=1"), 0.9e-14);
  // 25 C: every state against the test's own deck of the devices with their geometry.
  auto own = ownStateCurrents(nand, inputs, true, vdd, 25, "gmin=1e-18 abstol=1e-18 reltol=1e-6");
  for (const auto& s : at[25].leakage) {
    std::string state;
    for (const auto& in : inputs) {
      bool high = ("&" + s.when + "&").find("&" + in + "&") != std::string::npos;
      state += (state.empty() ? "" : " ") + in + "=" + (high ? "1" : "0");
    }
    double ownPower = own.at(state) * vdd;
    std::cout << fmt::format("  25 C when {}: {:.5g} W, own deck {:.5g} W\n", s.when, s.power, ownPower);
    EXPECT_NEAR(s.power, ownPower, 0.02 * ownPower + 2e-17 * vdd)
        << "caught: leakage_power of " << nand.name << " when " << s.when << " at 25 C";
  }
}
