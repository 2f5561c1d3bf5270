// Issue 49: OpenSTA and a Liberty whose input has one timing group per sensitising state, each
// with its `when`. OpenSTA 3.1.0's path search skips the groups whose `when` the constants make
// false, its delay calculation does not: on its own it hands on the slowest state's output slew
// (the fastest's for min paths). tcl/sta_when_constants.tcl disables those groups, and the tied
// state's slew is handed on. A hand-written Liberty (tests/cases/sta_when/when_groups.lib) whose
// three states' delays and slews all differ, so a state taken for another shows; no simulator.
#include "support.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <fmt/format.h>
#include <map>
#include <sstream>

using namespace obleff;

namespace {

// The values of one tagged line of sta_when_slew.tcl ("OBLEFF_WHEN slew_max_fall 5 ...").
std::map<std::string, double> taggedLine(const std::string& log, const std::string& tag) {
  std::map<std::string, double> v;
  auto at = log.find(tag + " ");
  if (at == std::string::npos) return v;
  std::istringstream in(log.substr(at + tag.size(), log.find('\n', at) - at - tag.size()));
  std::string key;
  double value = 0;
  while (in >> key >> value) v[key] = value;
  return v;
}

struct ChainRun {
  std::map<std::string, double> plain, when;
  int disabled = -1;
  std::string log;
};

// The chain a -> O (B1) -> I -> z, O's A1 and A2 tied in the Verilog ("1'b1") or driven by the
// ports p and q and set by set_case_analysis.
ChainRun runChain(const std::string& a1, const std::string& a2, const std::string& caseValues, const std::string& name) {
  const std::string dir = test::scratchDir("sta_when_" + name);
  std::string ports = caseValues.empty() && a1 != "p" ? "" : ", input p, input q";
  writeFileAtomic(dir + "/top.v", fmt::format("module top (input a{}, output z);\n  wire y;\n  O u1 (.A1({}), .A2({}), "
                                              ".B1(a), .Y(y));\n  I u2 (.A(y), .Y(z));\nendmodule\n", ports, a1, a2));
  auto [rc, log] = runCommand(fmt::format("OBLEFF_NETLIST={} OBLEFF_CASE={} sta -no_init -no_splash -exit {}",
                                          shellQuote(dir + "/top.v"), shellQuote(caseValues),
                                          test::casePath("sta_when/sta_when_slew.tcl")));
  ChainRun r;
  r.log = log;
  EXPECT_EQ(rc, 0) << log;
  EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
  EXPECT_EQ(log.find("Error"), std::string::npos) << log;
  r.plain = taggedLine(log, "OBLEFF_PLAIN");
  r.when = taggedLine(log, "OBLEFF_WHEN");
  auto at = log.find("OBLEFF_DISABLED ");
  if (at != std::string::npos) r.disabled = std::stoi(log.substr(at + 16));
  return r;
}

struct State {
  int a1, a2;
  double delay, fallSlew, riseSlew;   // the state's group in when_groups.lib (ns)
};

// The three states, slowest first: the tied one is in turn the slowest, the middle and the
// fastest, so that taking the greatest or the least slew over the states fails somewhere.
const std::vector<State> kStates = {{1, 0, 2.0, 5.0, 5.5}, {0, 1, 1.5, 4.0, 4.5}, {1, 1, 1.0, 3.0, 3.5}};

void expectState(const ChainRun& r, const State& s) {
  ASSERT_EQ(r.when.size(), 6u) << r.log;
  // Every slew at O's output is the tied state's own, for max and for min paths.
  for (const auto& [key, want] : std::vector<std::pair<std::string, double>>{
           {"slew_max_fall", s.fallSlew}, {"slew_min_fall", s.fallSlew},
           {"slew_max_rise", s.riseSlew}, {"slew_min_rise", s.riseSlew}})
    EXPECT_DOUBLE_EQ(r.when.at(key), want) << "caught: u1/Y " << key << " is " << r.when.at(key)
                                           << " ns, not the tied state's " << want << " ns\n" << r.log;
  // The arrival: the state's delay, then I's delay, which is its input slew (0.1 ns at 0.1 ns, 10
  // at 10, linear between). Input rising: O's output falls.
  EXPECT_NEAR(r.when.at("arrival_rise"), s.delay + s.fallSlew, 1e-4) << r.log;
  EXPECT_NEAR(r.when.at("arrival_fall"), s.delay + s.riseSlew, 1e-4) << r.log;
  EXPECT_EQ(r.disabled, 2) << r.log;   // the other two states' groups
}

} // namespace

TEST(StaWhen, TheTclHandsOnTheTiedStatesSlewInEveryState) {
  for (const auto& s : kStates) {
    SCOPED_TRACE(fmt::format("A1={} A2={}", s.a1, s.a2));
    ChainRun r = runChain(fmt::format("1'b{}", s.a1), fmt::format("1'b{}", s.a2), "", fmt::format("tied{}{}", s.a1, s.a2));
    expectState(r, s);
  }
}

TEST(StaWhen, TheTclHandsOnTheStatesSlewUnderCaseAnalysis) {
  for (const auto& s : kStates) {
    SCOPED_TRACE(fmt::format("case A1={} A2={}", s.a1, s.a2));
    ChainRun r = runChain("p", "q", fmt::format("{} {}", s.a1, s.a2), fmt::format("case{}{}", s.a1, s.a2));
    expectState(r, s);
  }
}

// What the README says of OpenSTA on its own (README, "Reading the Liberty with OpenSTA"): the
// tied state's delay, but the greatest slew over every state for max paths and the least for
// min paths. A later OpenSTA that honours `when` in its delay calculation fails this test, and
// the README's words and UNMET.md's row are to change with it.
TEST(StaWhen, OpenStaOnItsOwnHandsOnTheSlowestStatesSlew) {
  for (const auto& s : kStates) {
    SCOPED_TRACE(fmt::format("A1={} A2={}", s.a1, s.a2));
    ChainRun r = runChain(fmt::format("1'b{}", s.a1), fmt::format("1'b{}", s.a2), "", fmt::format("plain{}{}", s.a1, s.a2));
    ASSERT_EQ(r.plain.size(), 6u) << r.log;
    EXPECT_DOUBLE_EQ(r.plain.at("slew_max_fall"), 5.0) << r.log;
    EXPECT_DOUBLE_EQ(r.plain.at("slew_min_fall"), 3.0) << r.log;
    EXPECT_DOUBLE_EQ(r.plain.at("slew_max_rise"), 5.5) << r.log;
    EXPECT_DOUBLE_EQ(r.plain.at("slew_min_rise"), 3.5) << r.log;
    EXPECT_NEAR(r.plain.at("arrival_rise"), s.delay + 5.0, 1e-4) << r.log;
    EXPECT_NEAR(r.plain.at("arrival_fall"), s.delay + 5.5, 1e-4) << r.log;
  }
}

// Side inputs driven by logic (no constant): no `when` is false, nothing is disabled, and OpenSTA
// times every state and takes the worst, with and without the Tcl.
TEST(StaWhen, WithoutConstantsNothingIsDisabled) {
  ChainRun r = runChain("p", "q", "", "free");
  ASSERT_EQ(r.when.size(), 6u) << r.log;
  EXPECT_EQ(r.disabled, 0) << r.log;
  EXPECT_EQ(r.when, r.plain) << r.log;
  EXPECT_NEAR(r.when.at("arrival_rise"), 2.0 + 5.0, 1e-4) << r.log;
  EXPECT_NEAR(r.when.at("arrival_fall"), 2.0 + 5.5, 1e-4) << r.log;
}

// A script that cannot run is no pass: a Liberty OpenSTA cannot read stops with an Error line and
// no tagged values.
TEST(StaWhen, AGarbledLibertyPrintsNoValues) {
  const std::string dir = test::scratchDir("sta_when_garbled");
  std::string lib = readFile(test::casePath("sta_when/when_groups.lib"));
  lib.replace(lib.find("cell (O) {"), 10, "cell (O) { garbled (");
  writeFileAtomic(dir + "/sta_when_slew.tcl", readFile(test::casePath("sta_when/sta_when_slew.tcl")));
  writeFileAtomic(dir + "/when_groups.lib", lib);
  writeFileAtomic(dir + "/top.v", "module top (input a, output z);\n  wire y;\n  O u1 (.A1(1'b1), .A2(1'b1), .B1(a), "
                                  ".Y(y));\n  I u2 (.A(y), .Y(z));\nendmodule\n");
  auto [rc, log] = runCommand(fmt::format("OBLEFF_NETLIST={} sta -no_init -no_splash -exit {}",
                                          shellQuote(dir + "/top.v"), shellQuote(dir + "/sta_when_slew.tcl")));
  EXPECT_TRUE(rc != 0 || log.find("Error") != std::string::npos) << log;
  EXPECT_TRUE(taggedLine(log, "OBLEFF_WHEN").empty()) << log;
}
