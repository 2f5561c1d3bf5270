// The timed path's constraints, as the network OpenSTA and ngspice read carries them and as
// docs/check.md states them ("2 path"): a change on either side fails. No simulator and no
// OpenSTA: buildPathNetwork runs neither. The drive and load come from a hand-written inv_1
// (tests/cases/path/inv_1.lib), so the expected numbers are exact.
#include "kit/liberty_ast.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/path_check.hpp"

#include <gtest/gtest.h>
#include <fmt/format.h>
#include <cmath>
#include <regex>
#include <sstream>

using namespace obleff;

namespace {

const std::string kLiberty = test::casePath("path/inv_1.lib");
constexpr double kInvCapacitance = 0.00239e-12;   // the file's inv_1 pin A, 0.00239 pF
constexpr double kRel = 1e-9;                     // only the rounding of a unit conversion

LibertyLibrary handWrittenModel() { return libraryModel(readLibertyFile(kLiberty).library, kLiberty); }

std::vector<PathStage> chainOverInvNandNor(const CellLibrary& hd) {
  return pathStages({hd.fullCellName("inv_1"), hd.fullCellName("nand2_1"), hd.fullCellName("nor2_1")}, PathSpec{});
}

// One *D_NET of a SPEF: its total, its *CONN lines, its *CAP and *RES values.
struct SpefNet {
  std::string name;
  double total = 0;
  std::vector<std::string> conn;
  std::vector<double> caps, ress;
};

std::vector<SpefNet> spefNets(const std::string& spef) {
  std::vector<SpefNet> nets;
  std::string section;
  for (const auto& raw : split(spef, '\n')) {
    std::string line = trim(raw);
    std::istringstream in(line);
    if (startsWith(line, "*D_NET")) {
      nets.emplace_back();
      std::string tag;
      in >> tag >> nets.back().name >> nets.back().total;
    } else if (line == "*CONN" || line == "*CAP" || line == "*RES" || line == "*END") {
      section = line;
    } else if (!nets.empty() && !line.empty() && section != "*END") {
      std::string id, a, b;
      double v = 0;
      if (section == "*CONN") nets.back().conn.push_back(line);
      else if (section == "*CAP" && in >> id >> a >> v) nets.back().caps.push_back(v);
      else if (section == "*RES" && in >> id >> a >> b >> v) nets.back().ress.push_back(v);
    }
  }
  return nets;
}

// The "2 path" row of docs/check.md's Layers table.
std::string docPathRow() {
  for (const auto& line : split(readFile(std::string(OBLEFF_SOURCE_DIR) + "/docs/check.md"), '\n'))
    if (startsWith(line, "| 2 path |")) return line;
  return "";
}

std::string firstMatch(const std::string& text, const std::string& pattern) {
  std::smatch m;
  return std::regex_search(text, m, std::regex(pattern)) ? m[1].str() : "";
}

} // namespace

TEST(PathSpec, StagesCycleTheCellsOneFanoutEach) {
  const PathSpec spec;
  EXPECT_EQ(spec.fanouts, (std::vector<int>{3, 1, 2, 1, 2, 1}));
  EXPECT_EQ(spec.wireRes, 50.0);
  EXPECT_EQ(spec.wireCap, 0.5e-15);
  auto stages = pathStages({"a", "b", "c", "d"}, spec);
  ASSERT_EQ(stages.size(), 6u);
  const std::vector<std::string> cells = {"a", "b", "c", "d", "a", "b"};
  const std::vector<int> fanouts = {3, 1, 2, 1, 2, 1};
  for (size_t k = 0; k < stages.size(); ++k) {
    EXPECT_EQ(stages[k].cell, cells[k]) << k;
    EXPECT_EQ(stages[k].fanout, fanouts[k]) << k;
  }
  EXPECT_TRUE(pathStages({}, spec).empty());
}

TEST(PathSpec, NetworkCarriesTheDriveTheLoadAndTheWires) {
  const CellLibrary& hd = test::kit().library("hd");
  PathNetwork chain = buildPathNetwork(hd, kLiberty, handWrittenModel(), chainOverInvNandNor(hd), PathSpec{});
  EXPECT_EQ(chain.description, "inv_1 (fo3) -> nand2_1 -> nor2_1 (fo2) -> inv_1 -> nand2_1 (fo2) -> nor2_1");
  // Drive: the geometric middle of index_1 "0.01, 0.1, 1" ns; load: 2 x 0.00239 pF.
  EXPECT_NEAR(chain.inputSlew, 0.1e-9, kRel * 0.1e-9);
  EXPECT_NEAR(chain.outputLoad, 4.78e-15, kRel * 4.78e-15);
  EXPECT_NEAR(chain.outputLoad, 2 * kInvCapacitance, kRel * 4.78e-15);
  // Side inputs at their sensitising constants; six inverting stages leave z in phase with a.
  EXPECT_EQ(trim(chain.tiedLow), "u3/B u6/B");
  EXPECT_EQ(trim(chain.tiedHigh), "u2/B u5/B");
  EXPECT_FALSE(chain.outInverts);

  EXPECT_NE(chain.spef.find("\n*C_UNIT 1 FF\n"), std::string::npos) << chain.spef;
  EXPECT_NE(chain.spef.find("\n*R_UNIT 1 OHM\n"), std::string::npos) << chain.spef;
  auto nets = spefNets(chain.spef);
  const std::vector<std::string> names = {"n1", "n2", "n3", "n4", "n5", "z"};
  const std::vector<int> fanouts = {3, 1, 2, 1, 2, 1};
  const std::vector<std::string> nextInput = {"u2:A", "u3:A", "u4:A", "u5:A", "u6:A"};
  ASSERT_EQ(nets.size(), names.size()) << chain.spef;
  for (size_t k = 0; k < nets.size(); ++k) {
    const SpefNet& n = nets[k];
    SCOPED_TRACE(n.name);
    EXPECT_EQ(n.name, names[k]);
    // Capacitance in fF: one 0.5 at the star's centre, and so 0.5 in all.
    EXPECT_NEAR(n.total, 0.5, kRel * 0.5);
    ASSERT_EQ(n.caps.size(), 1u);
    EXPECT_NEAR(n.caps[0], 0.5, kRel * 0.5);
    // Pins: the driver, then the next stage (or the port z) and fanout-1 inv_1 loads.
    std::string u = "u" + std::to_string(k + 1);
    ASSERT_EQ(n.conn.size(), static_cast<size_t>(fanouts[k]) + 1);
    EXPECT_EQ(n.conn[0], "*I " + u + ":Y O");
    EXPECT_EQ(n.conn[1], k + 1 < nets.size() ? "*I " + nextInput[k] + " I" : "*P z O");
    for (int f = 1; f < fanouts[k]; ++f)
      EXPECT_EQ(n.conn[1 + f], "*I " + u + "_fo" + std::to_string(f) + ":A I");
    // Resistance in ohm: 50 on the driver's branch and on each load's.
    ASSERT_EQ(n.ress.size(), static_cast<size_t>(fanouts[k]) + 1);
    for (double r : n.ress) EXPECT_NEAR(r, 50, kRel * 50);
  }

  // ngspice's wires: the same R and C in SI units, and the load on the output.
  int resistors = 0, capacitors = 0;
  for (const auto& line : split(chain.wires, '\n')) {
    std::istringstream in(line);
    std::string name, a, b;
    double v = 0;
    if (!(in >> name >> a >> b >> v)) continue;
    if (name == "Cout") {
      EXPECT_NEAR(v, 4.78e-15, kRel * 4.78e-15) << line;
    } else if (name[0] == 'C') {
      ++capacitors;
      EXPECT_NEAR(v, 0.5e-15, kRel * 0.5e-15) << line;
    } else if (name[0] == 'R') {
      ++resistors;
      EXPECT_NEAR(v, 50, kRel * 50) << line;
    }
  }
  EXPECT_EQ(capacitors, 6);
  EXPECT_EQ(resistors, 3 + 1 + 2 + 1 + 2 + 1 + 6);
}

TEST(PathSpec, DocStatesTheSpecAndTheDriveAndLoad) {
  std::string row = docPathRow();
  ASSERT_FALSE(row.empty()) << "docs/check.md has no \"| 2 path |\" row";
  const PathSpec spec;
  std::string fanouts = firstMatch(row, R"(fan-outs ([0-9,]+);)");
  ASSERT_FALSE(fanouts.empty()) << row;
  std::vector<int> docFanouts;
  for (const auto& f : split(fanouts, ',')) docFanouts.push_back(std::stoi(f));
  EXPECT_EQ(docFanouts, spec.fanouts) << row;
  std::string ohm = firstMatch(row, R"(([0-9.]+) ohm per wire branch)");
  ASSERT_FALSE(ohm.empty()) << row;
  EXPECT_NEAR(std::stod(ohm), spec.wireRes, kRel * spec.wireRes);
  std::string fF = firstMatch(row, R"(([0-9.]+) fF per net)");
  ASSERT_FALSE(fF.empty()) << row;
  EXPECT_NEAR(std::stod(fF) * 1e-15, spec.wireCap, kRel * spec.wireCap);
  EXPECT_NE(row.find("input transition the geometric middle of inv_1's slew index, sqrt(first x last) of its "
                     "cell_rise index_1"), std::string::npos) << row;
  std::string factor = firstMatch(row, R"(output load ([0-9.]+) x inv_1's input capacitance)");
  ASSERT_FALSE(factor.empty()) << row;
  const CellLibrary& hd = test::kit().library("hd");
  PathNetwork chain = buildPathNetwork(hd, kLiberty, handWrittenModel(), chainOverInvNandNor(hd), spec);
  EXPECT_NEAR(chain.outputLoad, std::stod(factor) * kInvCapacitance, kRel * chain.outputLoad);
  EXPECT_NEAR(chain.inputSlew, std::sqrt(0.01e-9 * 1e-9), kRel * chain.inputSlew);
}

TEST(PathSpec, MalformedChainFailsWithItsNumber) {
  const CellLibrary& hd = test::kit().library("hd");
  LibertyLibrary model = handWrittenModel();
  auto stages = chainOverInvNandNor(hd);
  stages.resize(4);
  try {
    buildPathNetwork(hd, kLiberty, model, stages, PathSpec{});
    FAIL() << "4 stages accepted";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 722) << e.what();
  }
  model.cells.clear();
  try {
    buildPathNetwork(hd, kLiberty, model, chainOverInvNandNor(hd), PathSpec{});
    FAIL() << "a Liberty without inv_1 accepted";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 723) << e.what();
    EXPECT_NE(std::string(e.what()).find("sky130_fd_sc_hd__inv_1 is not in"), std::string::npos) << e.what();
  }
}

// The landing check's second chain (issue 45), as docs/check.md's "2 path fo4" row states it.
TEST(PathSpec, TheSecondChainIsTwelveInvertersAtFanOutFour) {
  const PathSpec fo4 = fo4InverterChain();
  std::vector<int> fanouts(11, 4);
  fanouts.push_back(1);
  EXPECT_EQ(fo4.fanouts, fanouts);
  EXPECT_EQ(fo4.wireRes, PathSpec{}.wireRes);
  EXPECT_EQ(fo4.wireCap, PathSpec{}.wireCap);
  auto stages = pathStages({"inv"}, fo4);
  ASSERT_EQ(stages.size(), 12u);
  for (const auto& st : stages) EXPECT_EQ(st.cell, "inv");
  std::string row;
  for (const auto& line : split(readFile(std::string(OBLEFF_SOURCE_DIR) + "/docs/check.md"), '\n'))
    if (startsWith(line, "| 2 path fo4 |")) row = line;
  ASSERT_FALSE(row.empty()) << "docs/check.md has no \"| 2 path fo4 |\" row";
  std::string doc = firstMatch(row, R"(fan-outs ([0-9,]+);)");
  std::vector<int> docFanouts;
  for (const auto& f : split(doc, ',')) docFanouts.push_back(std::stoi(f));
  EXPECT_EQ(docFanouts, fanouts) << row;
  EXPECT_NE(row.find("twelve inv_1"), std::string::npos) << row;
}

// Issue 49: the chains through each state of an input with several, as docs/check.md's "2 path
// when" row states them: hd o21ai_2's B1 in its three states, each with A1 and A2 tied to that
// state in the Verilog and to the same rails in the deck; a cell whose inputs have one state each
// gives none.
TEST(PathSpec, EachStateOfAnInputWithSeveralGetsAChainTiedToItInBothNetlists) {
  const CellLibrary& hd = test::kit().library("hd");
  const std::string o21 = hd.fullCellName("o21ai_2"), inv = hd.fullCellName("inv_1");
  EXPECT_TRUE(stateChains(hd, {inv, hd.fullCellName("nor2_1"), hd.fullCellName("buf_1")}).empty());
  auto chains = stateChains(hd, {inv, o21});
  ASSERT_EQ(chains.size(), 3u);
  std::string row;
  for (const auto& line : split(readFile(std::string(OBLEFF_SOURCE_DIR) + "/docs/check.md"), '\n'))
    if (startsWith(line, "| 2 path when |")) row = line;
  ASSERT_FALSE(row.empty()) << "docs/check.md has no \"| 2 path when |\" row";
  std::vector<int> docFanouts;
  for (const auto& f : split(firstMatch(row, R"(fan-outs ([0-9,]+);)"), ',')) docFanouts.push_back(std::stoi(f));
  struct Tie { std::string when; int a1, a2; };
  const std::vector<Tie> ties = {{"A1&!A2", 1, 0}, {"!A1&A2", 0, 1}, {"A1&A2", 1, 1}};
  for (size_t k = 0; k < chains.size(); ++k) {
    const StateChain& c = chains[k];
    SCOPED_TRACE(c.arc);
    EXPECT_EQ(c.cell, o21);
    EXPECT_EQ(c.arc, "B1 when " + ties[k].when);
    EXPECT_EQ(c.otherStates, 2);
    EXPECT_EQ(c.spec.fanouts, docFanouts) << row;
    EXPECT_EQ(c.spec.wireRes, PathSpec{}.wireRes);
    EXPECT_EQ(c.spec.wireCap, PathSpec{}.wireCap);
    ASSERT_EQ(c.stages.size(), 5u);
    const std::vector<std::string> cells = {inv, o21, inv, o21, inv};
    for (size_t s = 0; s < 5; ++s) {
      EXPECT_EQ(c.stages[s].cell, cells[s]) << s;
      EXPECT_EQ(c.stages[s].fanout, c.spec.fanouts[s]) << s;
      EXPECT_EQ(c.stages[s].when, s % 2 ? ties[k].when : "") << s;
    }
    PathNetwork n = buildPathNetwork(hd, kLiberty, handWrittenModel(), c.stages, c.spec);
    EXPECT_EQ(n.description, fmt::format("inv_1 (fo2) -> o21ai_2 B1 when {} (fo2) -> inv_1 (fo2) -> o21ai_2 B1 when {} "
                                         "-> inv_1", ties[k].when, ties[k].when));
    // The Verilog ties A1 and A2 to the state; B1 carries the chain.
    for (const std::string u : {"u2", "u4"}) {
      EXPECT_NE(n.verilog.find(fmt::format("{} {} (.B1(", o21, u)), std::string::npos) << n.verilog;
      EXPECT_NE(n.verilog.find(fmt::format(".A1(1'b{}), .A2(1'b{})", ties[k].a1, ties[k].a2)), std::string::npos)
          << n.verilog;
    }
    std::string high, low;
    for (const std::string u : {"u2", "u4"})
      for (const auto& [pin, v] : std::vector<std::pair<std::string, int>>{{"A1", ties[k].a1}, {"A2", ties[k].a2}})
        (v ? high : low) += " " + u + "/" + pin;
    EXPECT_EQ(n.tiedHigh, high);
    EXPECT_EQ(n.tiedLow, low);
    // The deck ties the same pins to the same rails (o21ai_2's subckt pins: A1 A2 B1 VGND VNB VPB VPWR Y).
    for (const std::string u : {"Xu2", "Xu4"}) {
      auto at = n.instances.find(u + " ");
      ASSERT_NE(at, std::string::npos) << n.instances;
      std::string line = n.instances.substr(at, n.instances.find('\n', at) - at);
      EXPECT_TRUE(startsWith(line, fmt::format("{} {} {} ", u, ties[k].a1 ? "vpwr" : "vgnd", ties[k].a2 ? "vpwr" : "vgnd")))
          << line;
    }
    EXPECT_TRUE(n.outInverts);   // five inverting stages
  }
  // A stage naming a state the cell does not have is an error naming it.
  auto bad = chains[0].stages;
  bad[1].when = "A1&A2&B1";
  try {
    buildPathNetwork(hd, kLiberty, handWrittenModel(), bad, chains[0].spec);
    FAIL() << "a state the cell does not have accepted";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 720) << e.what();
    EXPECT_NE(std::string(e.what()).find("A1&A2&B1"), std::string::npos) << e.what();
  }
}
