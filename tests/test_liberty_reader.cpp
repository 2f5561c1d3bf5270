#include "kit/corner.hpp"
#include "kit/liberty_ast.hpp"
#include "liberty/boolean.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>

using namespace obleff;

TEST(LibertyReader, GroupsAttributesContinuationsDefines) {
  const char* text =
      "/* comment */ library (\"demo\") {\n"
      "  define(def_sim_opt,library,string);\n"
      "  time_unit : \"1ns\";\n"
      "  capacitive_load_unit(1.0, \"pf\");\n"
      "  nom_voltage : 0.4;\n"
      "  cell (\"c\") { area : 3.75;\n"
      "    pin (\"Y\") { timing () { cell_rise (\"t\") {\n"
      "      index_1(\"0.1, 0.2\");\n"
      "      values(\"1, 2\", \\\n"
      "             \"3, 4\");\n"
      "    } } }\n"
      "  }\n"
      "}\n";
  LibertyGroup lib = parseLiberty(text, "demo.lib");
  EXPECT_EQ(lib.name(), "demo");
  EXPECT_EQ(*lib.simple("time_unit"), "1ns");
  EXPECT_EQ(lib.attribute("capacitive_load_unit")->values, (std::vector<std::string>{"1.0", "pf"}));
  EXPECT_EQ(lib.attribute("define")->values.size(), 3u);
  EXPECT_DOUBLE_EQ(*lib.number("nom_voltage"), 0.4);
  const LibertyGroup* cr = lib.group("cell", "c")->group("pin", "Y")->group("timing")->group("cell_rise");
  ASSERT_NE(cr, nullptr);
  EXPECT_EQ(cr->attribute("values")->values.size(), 2u);
  EXPECT_EQ(parseLibertyNumberList(cr->attribute("values")->values[1], "t"), (std::vector<double>{3, 4}));
}

TEST(LibertyReader, MalformedNamesFileAndLine) {
  try {
    parseLiberty("library (x) {\n  time_unit : \"1ns\";\n  cell (c) {\n    area 3;\n  }\n}\n", "broken.lib");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("broken.lib:4"), std::string::npos) << e.what();
  }
  EXPECT_THROW(parseLiberty("library (x) {\n cell (c) {\n", "open.lib"), Error);
  EXPECT_THROW(parseLiberty("library (x) { a : \"unterminated; }", "s.lib"), Error);
}

TEST(LibertyReader, ShippedHeadersOfBothLibraries) {
  const auto& k = test::kit();
  auto hd = k.library("hd").shippedLibertyFiles();
  auto hdll = k.library("hdll").shippedLibertyFiles();
  ASSERT_EQ(hd.size(), 18u);
  ASSERT_EQ(hdll.size(), 3u);
  LibertyFile f = readLibertyFile(hdll.front());   // .lib.gz through zlib
  LibertyHeader h = readLibertyHeader(f.library, "hdll", f.path);
  EXPECT_EQ(h.corner, "ff_100C_1v95");
  EXPECT_DOUBLE_EQ(*h.voltage, 1.95);
  EXPECT_DOUBLE_EQ(*h.temperature, 100);
  EXPECT_DOUBLE_EQ(*h.thresholds.at("slew_lower_threshold_pct_rise"), 20);
  EXPECT_DOUBLE_EQ(*h.slewDerateFromLibrary, 0.75);
  EXPECT_EQ(*h.units.at("time_unit"), "1ns");
  Thresholds t = thresholdsFromHeader(h);
  EXPECT_DOUBLE_EQ(t.slewUpperFall, 0.8);
  EXPECT_GT(f.library.groupsOf("cell").size(), 200u);
}

TEST(LibertyReader, MissingThresholdIsAnErrorNotADefault) {
  LibertyGroup lib = parseLiberty("library (x) { nom_voltage : 1.8; input_threshold_pct_rise : 50; }", "x.lib");
  LibertyHeader h = readLibertyHeader(lib, "hd", "x.lib");
  EXPECT_FALSE(h.thresholds.at("output_threshold_pct_fall").has_value());
  EXPECT_THROW(thresholdsFromHeader(h), Error);
}

namespace {
// A copy of a written sample (tests/cases/liberty) with every line holding `unit` dropped, or
// its text replaced: garbled on a copy under the scratch folder, never on the fixture.
std::string garbledSample(const std::string& name, const std::string& unit, const std::string& replacement = "") {
  const std::string sample = test::casePath("liberty/obleff_hd_tt_25C_0.190v_jct.lib");
  std::string out;
  for (const auto& line : split(readFile(sample), '\n'))
    if (line.find(unit) == std::string::npos) out += line + "\n";
    else if (!replacement.empty()) out += replacement + "\n";
  std::string path = test::scratchDir("liberty_units") + "/" + name + ".lib";
  writeFileAtomic(path, out);
  return path;
}

LibertyLibrary readModel(const std::string& path) { return libraryModel(readLibertyFile(path).library, path); }
} // namespace

TEST(LibertyUnits, EachUnitObleffReadsIsAnErrorWhenTheHeaderLacksIt) {
  // The sample reads, and states all six units, as every Liberty obleff writes does.
  const std::string sample = test::casePath("liberty/obleff_hd_tt_25C_0.190v_jct.lib");
  LibertyLibrary clean = readModel(sample);
  EXPECT_DOUBLE_EQ(clean.voltage, 0.19);
  LibertyHeader h = readLibertyHeader(readLibertyFile(sample).library, "hd", sample);
  for (const auto& n : unitAttributeNames()) EXPECT_TRUE(h.units.at(n).has_value()) << n;
  // Read where its quantity is: time (450), capacitance (452), voltage and internal energy (936),
  // leakage (457); Liberty's defaults (1 uW leakage, ...) are never taken in its place.
  for (auto [unit, id] : {std::pair{"time_unit", 450}, {"capacitive_load_unit", 452}, {"voltage_unit", 936},
                          {"leakage_power_unit", 457}}) {
    std::string path = garbledSample(std::string("no_") + unit, unit), what;
    try {
      readModel(path);
      ADD_FAILURE() << path << " was read without its " << unit;
    } catch (const Error& e) {
      what = e.what();
      EXPECT_EQ(e.id(), id) << what;
    }
    EXPECT_EQ(what.rfind(path + ":", 0), 0u) << what;
    EXPECT_NE(what.find(unit), std::string::npos) << what;
  }
  // obleff reads no current and no resistance: without those units the library still reads.
  for (const char* unit : {"current_unit", "pulling_resistance_unit"})
    EXPECT_NO_THROW(readModel(garbledSample(std::string("no_") + unit, unit))) << unit;
}

TEST(LibertyUnits, VoltageIsReadInTheHeadersVoltageUnit) {
  LibertyLibrary mv = readModel(garbledSample("voltage_in_mv", "voltage_unit", "  voltage_unit : \"1mV\";"));
  EXPECT_DOUBLE_EQ(mv.voltage, 0.19e-3);
  try {
    readModel(garbledSample("voltage_in_volts", "voltage_unit", "  voltage_unit : \"1volt\";"));
    ADD_FAILURE() << "voltage_unit 1volt was read";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 937) << e.what();
  }
}

// `when` and `function` read as logic (liberty/boolean.hpp): one state spelled many ways has
// one truth table; precedence as Liberty has it; what is not an expression is error 459.
TEST(LibertyBoolean, OneStateSpelledManyWaysHasOneLogic) {
  const std::vector<std::string> vars = {"A", "B"};
  const auto want = truthTable("!A&B", vars, "t");
  EXPECT_EQ(want, (std::vector<bool>{false, false, true, false}));   // bit 0 is A, bit 1 is B
  for (const char* s : {"B&!A", "A' B", "B*A'", "(!A)&(B)", "!(A|!B)", " B  !A ", "!A&B&1", "!A&B|0"})
    EXPECT_EQ(truthTable(s, vars, "t"), want) << s;
  EXPECT_NE(truthTable("A&!B", vars, "t"), want);
  EXPECT_EQ(booleanVariables("B&!A", "t"), (std::vector<std::string>{"B", "A"}));
  EXPECT_TRUE(booleanVariables("", "t").empty());
  EXPECT_TRUE(evaluateBoolean("", {}, "t"));   // a state without when holds always
}

TEST(LibertyBoolean, PrecedenceNotThenXorThenAndThenOr) {
  std::map<std::string, bool> v = {{"A", true}, {"B", false}, {"C", true}};
  EXPECT_TRUE(evaluateBoolean("A|B&C", v, "t"));      // A | (B & C)
  EXPECT_FALSE(evaluateBoolean("(A|B)&!C", v, "t"));
  EXPECT_FALSE(evaluateBoolean("A^B&A^B", {{"A", true}, {"B", true}}, "t"));   // (A^B) & (A^B)
  EXPECT_TRUE(evaluateBoolean("!A''", {{"A", false}}, "t"));
  EXPECT_TRUE(evaluateBoolean("A+B", v, "t"));
}

TEST(LibertyBoolean, WhatIsNotAnExpressionIsAnError) {
  for (const char* s : {"A&&B", "(A&B", "A&", "A=1", "A)"}) {
    try {
      booleanVariables(s, "cell x when");
      ADD_FAILURE() << s << " was read";
    } catch (const Error& e) {
      EXPECT_EQ(e.id(), 459) << s;
      EXPECT_NE(std::string(e.what()).find("cell x when"), std::string::npos) << e.what();
    }
  }
  try {
    evaluateBoolean("A&C", {{"A", true}}, "t");
    ADD_FAILURE() << "an unassigned input was evaluated";
  } catch (const Error& e) {
    EXPECT_EQ(e.id(), 459);
  }
}
