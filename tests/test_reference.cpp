// The layer-2 check's reference side: its own reading of the kit's CDL and its own arc bench,
// against what char simulates.
#include "char/arc_sim.hpp"
#include "char/arcs.hpp"
#include "char/grid.hpp"
#include "kit/function.hpp"
#include "kit/netlist.hpp"
#include "kit/twins.hpp"
#include "char/waveform.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/reference_arc.hpp"
#include "verify/reference_netlist.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

using namespace obleff;

namespace {

// One device of an ngspice .subckt text, as values: nodes and model as written, every
// key=value parameter as a number (m absent reads 1, as ngspice takes it).
struct WrittenDevice {
  std::string nodes, model;
  std::map<std::string, double> params;
};

std::map<std::string, WrittenDevice> devicesOf(const std::string& subckt) {
  std::map<std::string, WrittenDevice> out;
  for (const auto& line : split(subckt, '\n')) {
    auto tok = splitWhitespace(line);
    if (tok.empty() || (tok[0][0] != 'X' && tok[0][0] != 'x')) continue;
    WrittenDevice d;
    size_t i = 1;
    for (; i < tok.size() && tok[i].find('=') == std::string::npos; ++i) {
      if (i + 1 < tok.size() && tok[i + 1].find('=') == std::string::npos) d.nodes += tok[i] + " ";
      else d.model = tok[i];
    }
    d.params["m"] = 1;
    for (; i < tok.size(); ++i) {
      auto eq = tok[i].find('=');
      d.params[tok[i].substr(0, eq)] = parseSpiceNumber(tok[i].substr(eq + 1)).value_or(NAN);
    }
    out[tok[0]] = d;
  }
  return out;
}

// Every difference between two written netlists, one line each ("" when none).
std::string differences(const std::string& reference, const std::string& simulated) {
  auto a = devicesOf(reference), b = devicesOf(simulated);
  std::string out;
  for (const auto& [name, d] : a) {
    auto it = b.find(name);
    if (it == b.end()) { out += name + ": only in the reference\n"; continue; }
    const WrittenDevice& e = it->second;
    if (d.nodes != e.nodes) out += name + ": nodes " + d.nodes + "/ " + e.nodes + "\n";
    if (d.model != e.model) out += name + ": model " + d.model + " / " + e.model + "\n";
    for (const char* key : {"w", "l", "m", "ad", "as", "pd", "ps", "sa", "sb", "sd"}) {
      double x = d.params.count(key) ? d.params.at(key) : 0, y = e.params.count(key) ? e.params.at(key) : 0;
      if (!(std::abs(x - y) <= 1e-6 * std::max(std::abs(x), std::abs(y))))
        out += fmt::format("{}: {} {} / {}\n", name, key, x, y);
    }
  }
  for (const auto& [name, d] : b)
    if (!a.count(name)) out += name + ": only in char's netlist\n";
  return out;
}

std::string writeScratch(const std::string& name, const std::string& text) {
  std::string p = test::scratchDir("reference_cdl") + "/" + name;
  std::ofstream(p) << text;
  return p;
}

int errorOf(const ReferenceCell& cell) {
  try {
    readReferenceCircuit(cell);
  } catch (const Error& e) {
    return e.id();
  }
  return 0;
}

}  // namespace

// (a) Every mission cell of both libraries, with and without the devices' stress parameters:
// the reference writes the devices char simulates (names, nodes, model, w, l, m, junctions,
// sa/sb/sd), compared as values. A length doubled or a pfet's stress dropped in char's
// netlist shows as a difference.
TEST(Reference, NetlistHasTheDevicesCharSimulatesForEveryMissionCell) {
  Devices none;
  none.stress = false;
  Kit bare = openKit("sky130A", none);
  for (const Kit* kit : std::vector<const Kit*>{&test::kit(), &bare}) {
    std::vector<const CellLibrary*> libs = {&kit->library("hd"), &kit->library("hdll")};
    for (const auto& twin : findTwins(libs, readCellList(test::casePath("cells.txt"))))
      for (const CellLibrary* lib : libs) {
        const std::string& full = twin.cellByLib.at(lib->name);
        const Subckt& net = libraryNetlist(*lib).cell(full);
        ReferenceCircuit ref = readReferenceCircuit(referenceCellOf(*lib, full));
        std::string refText = referenceSubckt(ref);
        std::string context = full + (kit->devices.stress ? "" : " (no stress)");
        EXPECT_EQ(ref.pins, net.pins) << context;
        ASSERT_EQ(ref.devices.size(), net.transistors.size()) << context;
        EXPECT_EQ(differences(refText, toNgspiceSubckt(net)), "") << context;
        if (!kit->devices.stress) {
          EXPECT_EQ(refText.find("sa="), std::string::npos) << context;
          continue;
        }
        std::string which;
        const std::string pin = recogniseFunction(net).inputs.front();
        EXPECT_NE(differences(refText, toNgspiceSubckt(test::withOneLengthDoubled(net, pin, &which))), "")
            << context << ": length doubled on " << which;
        EXPECT_NE(differences(refText, toNgspiceSubckt(test::withOneStressDropped(net, pin, &which))), "")
            << context << ": stress dropped on " << which;
      }
  }
}

// (b) The reference bench against char's simulateArc at the same points, hd inv_1 and nor2_1
// (every arc) at 1.8 V and at 0.19 V (the landing check's hd corner): delay and transition
// within 0.5 % (char's convergence tolerance), by the check's own error measure (a delay's
// error against at least a tenth of the input slew, as layer 2 judges).
TEST(Reference, BenchAgreesWithCharsArcsWithinHalfAPercent) {
  test::SimFixture fx("reference_bench");
  const CellLibrary& hd = test::kit().library("hd");
  struct Case {
    double vdd, gmin;
    std::vector<ReferencePoint> points;
    bool shaped = false;   // driven by the corner's driver waveform (issue 45), each bench its own PWL
  };
  // gmin: the corner's, as char's shunts chose it (1.8 V keeps the 1e-15 S ceiling; hd at tt
  // 25 C 0.19 V took 1e-17 S in the landing check's char run). Points inside each corner's
  // tables (at 0.19 V hd inv_1's slews reach 17 ms, its delays 0.23-12 ms).
  const std::vector<Case> cases = {{1.8, 1e-15, {{20e-12, 2e-15}, {400e-12, 20e-15}}},
                                   {0.19, 1e-17, {{1e-4, 2e-15}, {3e-3, 3e-14}}},
                                   {1.8, 1e-15, {{20e-12, 2e-15}, {400e-12, 20e-15}}, true},
                                   {0.19, 1e-17, {{1e-4, 2e-15}, {3e-3, 3e-14}}, true}};
  for (const char* name : {"inv_1", "nor2_1"}) {
    const std::string full = hd.fullCellName(name);
    const Subckt& net = libraryNetlist(hd).cell(full);
    ReferenceCircuit ref = readReferenceCircuit(referenceCellOf(hd, full));
    for (const auto& c : cases)
      for (const auto& arc : enumerateArcs(recogniseFunction(net))) {
        ArcSimSetup s;
        s.cell = &net;
        s.arc = arc;
        s.corner.vdd = c.vdd;
        s.corner.shunts.gmin = c.gmin;
        s.corner.thresholds = libraryThresholds(hd);
        if (c.shaped)
          s.corner.waveform = measureDriverWaveform(libraryNetlist(hd).cell(hd.fullCellName("inv_1")), s.corner, fx.ctx);
        std::vector<ArcSample> samples;
        for (const auto& p : c.points) samples.push_back({p.slew, p.load});
        auto chars = simulateArc(s, samples, fx.ctx);
        auto refs = simulateReferenceArc(ref, {arc.relatedPin, arc.pin, arc.sideInputs, arc.name()}, s.corner,
                                         c.points, fx.ctx);
        for (size_t k = 0; k < samples.size(); ++k) {
          std::string at = fmt::format("{} {} at {} V{}, slew {:g} load {:g}", full, arc.name(), c.vdd,
                                       c.shaped ? " (driver's edge)" : "", samples[k].slew, samples[k].load);
          const double slew = samples[k].slew;
          for (auto [kind, a, b] : {std::make_tuple("cell_rise", refs[k].cellRise, chars[k].cellRise),
                                    std::make_tuple("cell_fall", refs[k].cellFall, chars[k].cellFall),
                                    std::make_tuple("rise_transition", refs[k].riseTransition, chars[k].riseTransition),
                                    std::make_tuple("fall_transition", refs[k].fallTransition, chars[k].fallTransition)}) {
            double e = timingError(b, a, slew);
            std::printf("%s %s: reference %.6g char %.6g (%.3f %%)\n", at.c_str(), kind, a, b, 100 * e);
            EXPECT_LE(e, 0.005) << at << " " << kind << ": reference " << a << " char " << b;
          }
          for (auto [kind, a, b] : {std::make_tuple("rise_capacitance", refs[k].riseCapacitance, chars[k].riseCapacitance),
                                    std::make_tuple("fall_capacitance", refs[k].fallCapacitance, chars[k].fallCapacitance)})
            std::printf("%s %s: reference %.6g char %.6g (%.3f %%)\n", at.c_str(), kind, a, b, 100 * (a / b - 1));
        }
      }
  }
}

// (c) A CDL the reference cannot read is a numbered error naming the file and line, never
// a cell with fewer devices.
TEST(Reference, GarbledOrMissingCdlCellIsANumberedError) {
  const std::string good = ".SUBCKT c_inv A VGND VNB VPB VPWR Y\n"
                           "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265\n"
                           "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
                           "MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
                           ".ENDS c_inv\n";
  std::string p = writeScratch("good.cdl", good);
  ReferenceCircuit c = readReferenceCircuit({p, "c_inv", true});
  ASSERT_EQ(c.devices.size(), 2u);
  EXPECT_EQ(c.devices[0].model, "sky130_fd_pr__nfet_01v8");
  EXPECT_DOUBLE_EQ(c.devices[0].sb, 0.265);   // from the continuation line
  EXPECT_DOUBLE_EQ(c.devices[0].ad, 0.29 * 0.65);
  EXPECT_DOUBLE_EQ(c.devices[1].ps, 2 * (1.0 + 0.29));
  EXPECT_DOUBLE_EQ(readReferenceCircuit({p, "c_inv", false}).devices[0].sa, 0);

  EXPECT_EQ(errorOf({p + ".absent", "c_inv", true}), 470);
  EXPECT_EQ(errorOf({p, "c_nand", true}), 471);
  auto garbled = [&](const std::string& from, const std::string& to) {
    std::string t = good;
    t.replace(t.find(from), from.size(), to);
    return writeScratch("garbled.cdl", t);
  };
  EXPECT_EQ(errorOf({garbled(" l=0.15 mult", " mult"), "c_inv", true}), 472);          // no length
  EXPECT_EQ(errorOf({garbled("w=0.65", "w=wide"), "c_inv", true}), 472);               // not a number
  EXPECT_EQ(errorOf({garbled("Y A VGND VNB nfet", "Y A VGND nfet"), "c_inv", true}), 472);  // a node short
  EXPECT_EQ(errorOf({garbled(".ENDS c_inv\n", ""), "c_inv", true}), 473);
  EXPECT_EQ(errorOf({garbled("MMP0", "RR1 Y VPWR 1k\nMMP0"), "c_inv", true}), 474);
  EXPECT_EQ(errorOf({writeScratch("empty.cdl", ".SUBCKT c_inv A Y\n.ENDS c_inv\n"), "c_inv", true}), 475);
}

// What the reference is for: a fault planted in what char simulates changes char's side
// only. hd nor2_1 A->Y at 1.8 V: char's bench on its netlist with one A-gated length doubled,
// and with the A-gated pfet's stress parameters dropped, against the reference on the kit's
// CDL: some delay or transition moves by more than the on-grid bound.
TEST(Reference, BenchSeesAFaultPlantedInCharsNetlist) {
  test::SimFixture fx("reference_planted");
  const CellLibrary& hd = test::kit().library("hd");
  const std::string full = hd.fullCellName("nor2_1");
  const Subckt& net = libraryNetlist(hd).cell(full);
  ReferenceCircuit ref = readReferenceCircuit(referenceCellOf(hd, full));
  const TimingArc arc = enumerateArcs(recogniseFunction(net)).front();
  ASSERT_EQ(arc.relatedPin, "A");
  ArcSimSetup s;
  s.arc = arc;
  s.corner.thresholds = libraryThresholds(hd);
  const std::vector<ReferencePoint> point = {{50e-12, 5e-15}};
  auto refs = simulateReferenceArc(ref, {arc.relatedPin, arc.pin, arc.sideInputs, arc.name()}, s.corner, point, fx.ctx);
  std::string doubled, dropped;
  const std::vector<std::pair<std::string, Subckt>> netlists = {
      {"clean", net}, {"", test::withOneLengthDoubled(net, "A", &doubled)}, {"", test::withOneStressDropped(net, "A", &dropped)}};
  for (size_t k = 0; k < netlists.size(); ++k) {
    const Subckt& planted = netlists[k].second;
    const std::string which = k == 0 ? "clean" : k == 1 ? "length doubled: " + doubled : "stress dropped: " + dropped;
    s.cell = &planted;
    ArcValues v = simulateArc(s, {{point[0].slew, point[0].load}}, fx.ctx).front();
    double worst = std::max({timingError(v.cellRise, refs[0].cellRise, point[0].slew),
                             timingError(v.cellFall, refs[0].cellFall, point[0].slew),
                             timingError(v.riseTransition, refs[0].riseTransition, point[0].slew),
                             timingError(v.fallTransition, refs[0].fallTransition, point[0].slew)});
    std::printf("%s: worst %.3f %%\n", which.c_str(), 100 * worst);
    if (k == 0) EXPECT_LE(worst, 0.005);
    else EXPECT_GT(worst, 0.005) << which;
  }
}
