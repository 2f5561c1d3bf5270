// The values the specification and the kit state, against what obleff writes and uses, without a
// simulator. Every expected number is written here (never taken from the code under test),
// and each comparison is exact or within 1e-9 relative, so a value moved by a hair fails.
#include "char/char_store.hpp"
#include "char/grid.hpp"
#include "kit/corner.hpp"
#include "kit/liberty_ast.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <stdexcept>

using namespace obleff;

namespace {

::testing::AssertionResult Near(double actual, double expected) {
  if (std::abs(actual - expected) <= 1e-9 * std::abs(expected)) return ::testing::AssertionSuccess();
  return ::testing::AssertionFailure() << fmt::format("{:.12g} is not {:.12g} (within 1e-9 relative)", actual, expected);
}

::testing::AssertionResult Near(const std::optional<double>& actual, double expected) {
  if (!actual) return ::testing::AssertionFailure() << "missing, expected " << expected;
  return Near(*actual, expected);
}

// The three corners both libraries ship, with the process, temperature and supply their
// names state.
struct Expected { const char* name; const char* process; double temperature, vdd; };
const Expected kShipped[] = {{"tt_025C_1v80", "tt", 25, 1.80},
                             {"ss_n40C_1v44", "ss", -40, 1.44},
                             {"ff_100C_1v95", "ff", 100, 1.95}};

// What every shipped hd and hdll header states: 50 % delays, 20/80 % slews.
const std::map<std::string, double> kShippedThresholdPct = {
    {"input_threshold_pct_rise", 50},      {"input_threshold_pct_fall", 50},
    {"output_threshold_pct_rise", 50},     {"output_threshold_pct_fall", 50},
    {"slew_lower_threshold_pct_rise", 20}, {"slew_upper_threshold_pct_rise", 80},
    {"slew_lower_threshold_pct_fall", 20}, {"slew_upper_threshold_pct_fall", 80}};
// slew_derate_from_library: hd 1.0, hdll 0.75, as every shipped header of each library states.
const std::map<std::string, double> kShippedDerate = {{"hd", 1.0}, {"hdll", 0.75}};

// The units the shipped headers and ours state, as (multiplier, unit).
const std::map<std::string, std::pair<double, std::string>> kUnits = {
    {"time_unit", {1, "ns"}},        {"capacitive_load_unit", {1, "pf"}},       {"voltage_unit", {1, "V"}},
    {"current_unit", {1, "mA"}},     {"leakage_power_unit", {1, "nW"}},         {"pulling_resistance_unit", {1, "kohm"}}};

// "1ns" -> (1, "ns"); "1.0000000000 pf" -> (1, "pf"): a unit compared by value, not spelling.
std::pair<double, std::string> unitOf(const std::string& s) {
  size_t n = 0;
  while (n < s.size() && (std::isdigit(static_cast<unsigned char>(s[n])) || s[n] == '.')) ++n;
  return {std::atof(s.substr(0, n).c_str()), trim(s.substr(n))};
}

// Shipped headers are read once for the tests that compare with them (hd's files are large).
const LibertyHeader& shippedHeader(const std::string& libName, const std::string& corner) {
  static std::map<std::string, LibertyHeader> read;
  auto key = libName + "/" + corner;
  auto it = read.find(key);
  if (it != read.end()) return it->second;
  std::string path = test::kit().library(libName).shippedLibertyPath(corner);
  LibertyFile f = readLibertyFile(path);
  return read[key] = readLibertyHeader(f.library, libName, path);
}

// A written header read back as any Liberty is: the header and the closing brace char writes.
LibertyHeader writtenHeader(const LibertyLibrary& model, const std::string& libName) {
  LibertyGroup g = parseLiberty(writeLibertyHeader(model) + writeLibertyFooter(), "header.lib");
  return readLibertyHeader(g, libName, "header.lib");
}

// A pin of a cell in a Liberty file, as the project's reader models it.
LibertyPin pinOf(const std::string& path, const std::string& cellName, const std::string& pinName) {
  LibertyLibrary lib = libraryModel(readLibertyFile(path).library, path);
  const LibertyCell* cell = findCell(lib, cellName);
  const LibertyPin* pin = cell ? findPin(*cell, pinName) : nullptr;
  if (!pin) throw std::runtime_error(path + " has no pin " + cellName + "/" + pinName);
  return *pin;
}

}  // namespace

// The seed's Liberate set_var block: min_transition 6e-12, max_transition 0.3e-9,
// min_output_cap 0.1e-15.
TEST(Spec, LiberateStyleGridEnds) {
  GridSpec g = baseGridSpec(true, 4.2e-10);
  EXPECT_TRUE(Near(g.slewMin, 6e-12));
  EXPECT_TRUE(Near(g.slewMax, 0.3e-9));
  EXPECT_TRUE(Near(g.loadMin, 0.1e-15));
}

// By default the slews end where the library's inv_1 probe says; the low ends stay.
TEST(Spec, DefaultGridEndsTakeTheProbedSlew) {
  GridSpec g = baseGridSpec(false, 4.2e-10);
  EXPECT_TRUE(Near(g.slewMin, 6e-12));
  EXPECT_TRUE(Near(g.slewMax, 4.2e-10));
  EXPECT_TRUE(Near(g.loadMin, 0.1e-15));
  // --index-from probes nothing: a valid axis (10 x 6 ps), which the given index points replace.
  EXPECT_TRUE(Near(baseGridSpec(false, 0).slewMax, 60e-12));
}

// slew_lower/upper 0.2/0.8 (measure_slew_* the same, so no derate), delay_inp/out 0.5.
TEST(Spec, LiberateStyleThresholds) {
  Thresholds t = liberateStyleThresholds();
  EXPECT_EQ(t.slewLowerRise, 0.2);
  EXPECT_EQ(t.slewLowerFall, 0.2);
  EXPECT_EQ(t.slewUpperRise, 0.8);
  EXPECT_EQ(t.slewUpperFall, 0.8);
  EXPECT_EQ(t.inputRise, 0.5);
  EXPECT_EQ(t.inputFall, 0.5);
  EXPECT_EQ(t.outputRise, 0.5);
  EXPECT_EQ(t.outputFall, 0.5);
  EXPECT_EQ(t.slewDerate, 1.0);
}

TEST(Spec, ShippedCornerNamesGiveProcessTemperatureSupply) {
  for (const auto& e : kShipped) {
    SCOPED_TRACE(e.name);
    ShippedCorner c = shippedCornerOf(e.name);
    EXPECT_EQ(c.name, e.name);
    EXPECT_EQ(c.process, e.process);
    EXPECT_TRUE(Near(c.temperature, e.temperature));
    EXPECT_TRUE(Near(c.vdd, e.vdd));
    // The operating_conditions name char writes for that corner is the kit's own.
    Corner k;
    k.process = c.process;
    k.temperature = c.temperature;
    k.vdd = c.vdd;
    EXPECT_EQ(k.name(), e.name);
  }
  // A name that parses is not yet a corner the kit ships.
  ShippedCorner made = shippedCornerOf("nokit_025C_1v80");
  EXPECT_EQ(made.process, "nokit");
  EXPECT_FALSE(std::filesystem::exists(test::kit().library("hd").shippedLibertyPath("nokit_025C_1v80")));
}

TEST(Spec, MalformedCornerNameIsANumberedError) {
  for (const char* bad : {"tt_25C", "tt_025_1v80", "tt_025C_180", "tt_x25C_1v80", "_025C_1v80", "tt_025C_1v"}) {
    SCOPED_TRACE(bad);
    try {
      shippedCornerOf(bad);
      ADD_FAILURE() << "no error";
    } catch (const Error& e) {
      std::string m = e.what();
      EXPECT_EQ(e.id(), 132);
      EXPECT_NE(m.find(std::string("'") + bad + "'"), std::string::npos) << m;
      EXPECT_NE(m.find("corners are named like tt_025C_1v80; `obleff corners` lists them"), std::string::npos) << m;
    }
  }
}

// Each shipped Liberty's operating_conditions is the corner its name states, for both
// libraries.
TEST(Spec, ShippedLibertyHeadersAgreeWithTheirNames) {
  for (const char* lib : {"hd", "hdll"})
    for (const auto& e : kShipped) {
      SCOPED_TRACE(std::string(lib) + " " + e.name);
      const LibertyHeader& h = shippedHeader(lib, e.name);
      ShippedCorner c = shippedCornerOf(e.name);
      EXPECT_EQ(h.corner, e.name);
      EXPECT_EQ(h.operatingConditions.value_or(""), e.name);
      EXPECT_TRUE(Near(h.voltage, e.vdd));
      EXPECT_TRUE(Near(h.temperature, e.temperature));
      EXPECT_TRUE(Near(h.voltage, c.vdd));
      EXPECT_TRUE(Near(h.temperature, c.temperature));
    }
}

// The process names are sections of the model file the decks include.
TEST(Spec, ProcessNamesAreModelSections) {
  const std::string& models = test::kit().modelLib;
  EXPECT_TRUE(endsWith(models, "/sky130A/libs.tech/combined/sky130.lib.spice")) << models;
  std::set<std::string> sections;
  for (const auto& line : split(readFile(models), '\n')) {
    auto w = splitWhitespace(line);
    if (w.size() == 2 && toLower(w[0]) == ".lib") sections.insert(w[1]);
  }
  for (const auto& e : kShipped) EXPECT_TRUE(sections.count(e.process)) << ".lib " << e.process << " not in " << models;
  EXPECT_FALSE(sections.count("nokit"));
}

// What char writes as header.lib, at each shipped corner, against that corner's shipped
// header: thresholds, derate and units equal; operating_conditions the corner's.
TEST(Spec, WrittenHeaderAgreesWithTheShippedHeader) {
  for (const char* libName : {"hd", "hdll"}) {
    const CellLibrary& lib = test::kit().library(libName);
    Thresholds fromKit = libraryThresholds(lib);   // as char takes them
    for (const auto& e : kShipped) {
      SCOPED_TRACE(std::string(libName) + " " + e.name);
      ShippedCorner sc = shippedCornerOf(e.name);
      Corner c;
      c.process = sc.process;
      c.temperature = sc.temperature;
      c.vdd = sc.vdd;
      c.thresholds = fromKit;
      LibertyHeader ours = writtenHeader(headerModel("obleff_spec", c, "written by Spec"), libName);
      const LibertyHeader& theirs = shippedHeader(libName, e.name);
      for (const auto& [attr, pct] : kShippedThresholdPct) {
        SCOPED_TRACE(attr);
        ASSERT_TRUE(ours.thresholds.at(attr) && theirs.thresholds.at(attr));
        EXPECT_TRUE(Near(ours.thresholds.at(attr), pct));
        EXPECT_TRUE(Near(ours.thresholds.at(attr), *theirs.thresholds.at(attr)));
      }
      EXPECT_TRUE(Near(ours.slewDerateFromLibrary, kShippedDerate.at(libName)));
      ASSERT_TRUE(theirs.slewDerateFromLibrary);
      EXPECT_TRUE(Near(ours.slewDerateFromLibrary, *theirs.slewDerateFromLibrary));
      for (const auto& [attr, unit] : kUnits) {
        SCOPED_TRACE(attr);
        ASSERT_TRUE(ours.units.at(attr) && theirs.units.at(attr));
        EXPECT_EQ(unitOf(*ours.units.at(attr)), unit) << *ours.units.at(attr);
        EXPECT_EQ(unitOf(*ours.units.at(attr)), unitOf(*theirs.units.at(attr)))
            << *ours.units.at(attr) << " against " << *theirs.units.at(attr);
      }
      EXPECT_EQ(ours.operatingConditions.value_or(""), e.name);
      EXPECT_TRUE(Near(ours.voltage, e.vdd));
      EXPECT_TRUE(Near(ours.temperature, e.temperature));
      EXPECT_TRUE(Near(ours.voltage, *theirs.voltage));
      EXPECT_TRUE(Near(ours.temperature, *theirs.temperature));
    }
  }
}

// --liberate-style: the header states 50 % delays, 20/80 % slews, derate 1.
TEST(Spec, LiberateStyleHeader) {
  Corner c;
  c.process = "tt";
  c.temperature = 25;
  c.vdd = 0.21;
  c.liberateStyle = true;
  c.thresholds = liberateStyleThresholds();
  LibertyHeader h = writtenHeader(headerModel("obleff_spec", c, "written by Spec"), "hd");
  for (const char* attr : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                           "output_threshold_pct_fall"})
    EXPECT_TRUE(Near(h.thresholds.at(attr), 50)) << attr;
  EXPECT_TRUE(Near(h.thresholds.at("slew_lower_threshold_pct_rise"), 20));
  EXPECT_TRUE(Near(h.thresholds.at("slew_lower_threshold_pct_fall"), 20));
  EXPECT_TRUE(Near(h.thresholds.at("slew_upper_threshold_pct_rise"), 80));
  EXPECT_TRUE(Near(h.thresholds.at("slew_upper_threshold_pct_fall"), 80));
  EXPECT_TRUE(Near(h.slewDerateFromLibrary, 1.0));
  EXPECT_EQ(h.operatingConditions.value_or(""), "tt_025C_0v21");
  EXPECT_TRUE(Near(h.voltage, 0.21));
  EXPECT_TRUE(Near(h.temperature, 25));
}

// max_transition / max_capacitance of an output pin: the last index_1 / index_2 over its
// timing groups (here in different groups; a transition value of 1.2 ns lies past both).
TEST(Spec, DesignLimitsAreTheLastIndexOfTheTables) {
  std::string path = test::casePath("spec/two_timing_ends.lib");
  LibertyPin out = pinOf(path, "spec_nand2", "Y");
  ASSERT_FALSE(out.maxTransition || out.maxCapacitance);
  setDesignLimits(out);
  EXPECT_TRUE(Near(out.maxTransition, 0.8e-9));     // the B group's last index_1
  EXPECT_TRUE(Near(out.maxCapacitance, 0.05e-12));  // the A group's last index_2
  // An input pin has no timing tables: nothing to set.
  LibertyPin a = pinOf(path, "spec_nand2", "A");
  setDesignLimits(a);
  EXPECT_FALSE(a.maxTransition || a.maxCapacitance);
}

// The shipped hd inv_1 (tt_025C_1v80), pin Y: max_capacitance 0.181284 pF is its tables'
// last index_2. Its max_transition 1.49835 ns is not the last index_1 (1.5 ns) but the
// largest rise_transition value (1.4983498 ns, at 1.5 ns and 0.181284 pF): the shipped
// libraries take max_transition from the table values, obleff from the index.
TEST(Spec, ShippedInv1DesignLimits) {
  const LibertyPin shipped =
      pinOf(test::kit().library("hd").shippedLibertyPath("tt_025C_1v80"), "sky130_fd_sc_hd__inv_1", "Y");
  LibertyPin ours = shipped;
  setDesignLimits(ours);
  EXPECT_TRUE(Near(shipped.maxCapacitance, 0.181284e-12));
  EXPECT_TRUE(Near(ours.maxCapacitance, 0.181284e-12));
  EXPECT_TRUE(Near(shipped.maxTransition, 1.49835e-9));
  EXPECT_TRUE(Near(ours.maxTransition, 1.5e-9));
}
