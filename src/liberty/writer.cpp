#include "liberty/writer.hpp"
#include "util/error.hpp"

#include "util/text.hpp"

#include <cmath>
#include <set>

namespace obleff {

namespace {

std::string num(double v) { return fmt::format("{:.7g}", v); }

std::string list(const std::vector<double>& v, double unit) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + num(v[i] / unit);
  return s;
}

std::string delayTemplateName(size_t n1, size_t n2) { return fmt::format("obleff_delay_{}x{}", n1, n2); }
std::string powerTemplateName(size_t n1, size_t n2) {
  return n2 == 0 ? fmt::format("obleff_ipower_{}", n1) : fmt::format("obleff_power_{}x{}", n1, n2);
}

// Energy in the unit Liberty takes for internal power: voltage_unit^2 x capacitive_load_unit.
constexpr double kEnergyUnit = kCapUnit;   // 1 V^2 x 1 pF = 1 pJ

std::string writeTable(const std::string& kind, const TableModel& t, const std::string& ind,
                       bool power = false) {
  if (t.index1.size() > kMaxIndexPoints || t.index2.size() > kMaxIndexPoints)
    fail(413, "{} table of {}x{} points: at most {} per axis", kind, t.index1.size(), t.index2.size(), kMaxIndexPoints);
  if (t.values.size() != t.index1.size())
    fail(410, "{} table: {} rows for {} index_1 values", kind, t.values.size(), t.index1.size());
  std::string s = fmt::format("{}{} (\"{}\") {{\n", ind, kind,
                              power ? powerTemplateName(t.index1.size(), t.index2.size())
                                    : delayTemplateName(t.index1.size(), t.index2.size()));
  s += fmt::format("{}  index_1 (\"{}\");\n", ind, list(t.index1, kTimeUnit));
  if (t.index2.empty()) {   // one axis: a single row of values
    std::vector<double> row;
    for (const auto& r : t.values) {
      if (r.size() != 1 || !std::isfinite(r[0])) fail(411, "{} table: a one-axis table holds one finite value per index", kind);
      row.push_back(r[0]);
    }
    return s + fmt::format("{}  values (\"{}\");\n{}}}\n", ind, list(row, power ? kEnergyUnit : kTimeUnit), ind);
  }
  s += fmt::format("{}  index_2 (\"{}\");\n", ind, list(t.index2, kCapUnit));
  s += ind + "  values ( \\\n";
  for (size_t i = 0; i < t.values.size(); ++i) {
    if (t.values[i].size() != t.index2.size())
      fail(411, "{} table row {}: {} values for {} index_2 values", kind, i, t.values[i].size(), t.index2.size());
    for (double v : t.values[i])
      if (!std::isfinite(v)) fail(412, "{} table has a non-finite value", kind);
    s += fmt::format("{}    \"{}\"{}\n", ind, list(t.values[i], power ? kEnergyUnit : kTimeUnit),
                     i + 1 < t.values.size() ? ", \\" : " \\");
  }
  s += ind + "  );\n" + ind + "}\n";
  return s;
}

std::string writeTiming(const TimingGroup& g) {
  const std::string ind = "      ";
  std::string s = "      timing () {\n";
  s += fmt::format("{}  related_pin : \"{}\";\n", ind, g.relatedPin);
  s += fmt::format("{}  timing_sense : {};\n", ind, g.timingSense);
  s += fmt::format("{}  timing_type : {};\n", ind, g.timingType);
  if (!g.when.empty()) s += fmt::format("{}  when : \"{}\";\n", ind, g.when);
  if (!g.sdfCond.empty()) s += fmt::format("{}  sdf_cond : \"{}\";\n", ind, g.sdfCond);
  if (g.cellRise) s += writeTable("cell_rise", *g.cellRise, ind + "  ");
  if (g.cellFall) s += writeTable("cell_fall", *g.cellFall, ind + "  ");
  if (g.riseTransition) s += writeTable("rise_transition", *g.riseTransition, ind + "  ");
  if (g.fallTransition) s += writeTable("fall_transition", *g.fallTransition, ind + "  ");
  if (g.timingType == "three_state_disable" && !g.riseTransition && !g.fallTransition) {
    // The output ends floating: its slew is whatever else drives the net. Zero, as a
    // scalar, says the disabling pin adds none (the shipped sky130 libraries do the same).
    s += ind + "  rise_transition (scalar) {\n" + ind + "    values (\"0\");\n" + ind + "  }\n";
    s += ind + "  fall_transition (scalar) {\n" + ind + "    values (\"0\");\n" + ind + "  }\n";
  }
  s += "      }\n";
  return s;
}

std::string writePin(const LibertyPin& p) {
  std::string s = fmt::format("    pin (\"{}\") {{\n", p.name);
  s += fmt::format("      direction : {};\n", p.direction);
  s += "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
  if (p.capacitance) s += fmt::format("      capacitance : {};\n", num(*p.capacitance / kCapUnit));
  if (p.riseCapacitance) s += fmt::format("      rise_capacitance : {};\n", num(*p.riseCapacitance / kCapUnit));
  if (p.fallCapacitance) s += fmt::format("      fall_capacitance : {};\n", num(*p.fallCapacitance / kCapUnit));
  if (!p.function.empty()) s += fmt::format("      function : \"{}\";\n", p.function);
  if (!p.threeState.empty()) s += fmt::format("      three_state : \"{}\";\n", p.threeState);
  if (p.maxTransition) s += fmt::format("      max_transition : {};\n", num(*p.maxTransition / kTimeUnit));
  if (p.maxCapacitance) s += fmt::format("      max_capacitance : {};\n", num(*p.maxCapacitance / kCapUnit));
  for (const auto& t : p.timing) s += writeTiming(t);
  for (const auto& g : p.internalPower) {
    s += "      internal_power () {\n";
    if (!g.relatedPin.empty()) s += fmt::format("        related_pin : \"{}\";\n", g.relatedPin);
    if (!g.when.empty()) s += fmt::format("        when : \"{}\";\n", g.when);
    if (g.risePower) s += writeTable("rise_power", *g.risePower, "        ", true);
    if (g.fallPower) s += writeTable("fall_power", *g.fallPower, "        ", true);
    s += "      }\n";
  }
  s += "    }\n";
  return s;
}

} // namespace

std::string writeLibertyHeader(const LibertyLibrary& lib) {
  std::string s;
  for (const auto& c : lib.comments) s += "/* " + c + " */\n";
  s += fmt::format("library (\"{}\") {{\n", lib.name);
  s += "  technology (cmos);\n  delay_model : table_lookup;\n";
  s += "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n";
  s += "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n";
  s += "  capacitive_load_unit (1, pf);\n";
  s += fmt::format("  nom_process : {};\n  nom_voltage : {};\n  nom_temperature : {};\n", num(lib.process),
                   num(lib.voltage), num(lib.temperature));
  s += fmt::format("  operating_conditions (\"{}\") {{\n    process : {};\n    voltage : {};\n    temperature : {};\n  }}\n",
                   lib.operatingConditions, num(lib.process), num(lib.voltage), num(lib.temperature));
  s += fmt::format("  default_operating_conditions : \"{}\";\n", lib.operatingConditions);
  s += fmt::format("  input_threshold_pct_rise : {};\n  input_threshold_pct_fall : {};\n",
                   num(lib.inputThresholdRise), num(lib.inputThresholdFall));
  s += fmt::format("  output_threshold_pct_rise : {};\n  output_threshold_pct_fall : {};\n",
                   num(lib.outputThresholdRise), num(lib.outputThresholdFall));
  s += fmt::format("  slew_lower_threshold_pct_rise : {};\n  slew_upper_threshold_pct_rise : {};\n",
                   num(lib.slewLowerRise), num(lib.slewUpperRise));
  s += fmt::format("  slew_lower_threshold_pct_fall : {};\n  slew_upper_threshold_pct_fall : {};\n",
                   num(lib.slewLowerFall), num(lib.slewUpperFall));
  s += fmt::format("  slew_derate_from_library : {};\n", num(lib.slewDerate));
  s += fmt::format("  voltage_map (VPWR, {});\n  voltage_map (VPB, {});\n  voltage_map (VGND, 0);\n  voltage_map (VNB, 0);\n",
                   num(lib.voltage), num(lib.voltage));
  return s;
}

std::string writeLibertyCell(const LibertyCell& c) {
  std::string s = fmt::format("  cell (\"{}\") {{\n", c.name);
  s += fmt::format("    area : {};\n", num(c.area));
  if (!c.footprint.empty()) s += fmt::format("    cell_footprint : \"{}\";\n", c.footprint);
  if (c.cellLeakagePower) s += fmt::format("    cell_leakage_power : {};\n", num(*c.cellLeakagePower / kLeakageUnit));
  for (const auto& l : c.leakage)
    s += fmt::format("    leakage_power () {{\n      when : \"{}\";\n      value : {};\n    }}\n", l.when,
                     num(l.power / kLeakageUnit));
  for (const auto& pg : c.pgPins)
    s += fmt::format("    pg_pin (\"{}\") {{\n      pg_type : {};\n      voltage_name : \"{}\";\n    }}\n", pg.name,
                     pg.pgType, pg.voltageName);
  for (const auto& p : c.pins) s += writePin(p);
  s += "  }\n";
  return s;
}

std::string writeLibertyFooter() { return "}\n"; }

std::string writeTableTemplates(const LibertyCell& c) {
  // Every table carries its own index (adaptive grids differ per arc); a template only
  // fixes the variables and the size (ABC insists that a table's size match its
  // template's). One line each, so fragments' templates merge with `sort -u`.
  std::set<std::pair<size_t, size_t>> sizes, powerSizes;
  for (const auto& p : c.pins) {
    for (const auto& t : p.timing)
      for (const auto* table : {&t.cellRise, &t.cellFall, &t.riseTransition, &t.fallTransition})
        if (*table) sizes.insert({(*table)->index1.size(), (*table)->index2.size()});
    for (const auto& g : p.internalPower)
      for (const auto* table : {&g.risePower, &g.fallPower})
        if (*table) powerSizes.insert({(*table)->index1.size(), (*table)->index2.size()});
  }
  auto line = [](const char* group, const std::string& name, const char* variable1, size_t n1, size_t n2) {
    std::string i1, i2;
    for (size_t k = 1; k <= n1; ++k) i1 += (k > 1 ? ", " : "") + std::to_string(k);
    for (size_t k = 1; k <= n2; ++k) i2 += (k > 1 ? ", " : "") + std::to_string(k);
    if (n2 == 0)
      return fmt::format("  {} (\"{}\") {{ variable_1 : {}; index_1 (\"{}\"); }}\n", group, name, variable1, i1);
    return fmt::format("  {} (\"{}\") {{ variable_1 : {}; variable_2 : total_output_net_capacitance; "
                       "index_1 (\"{}\"); index_2 (\"{}\"); }}\n", group, name, variable1, i1, i2);
  };
  std::string s;
  for (auto [n1, n2] : sizes)
    s += line("lu_table_template", delayTemplateName(n1, n2), "input_net_transition", n1, n2);
  for (auto [n1, n2] : powerSizes)
    s += line("power_lut_template", powerTemplateName(n1, n2), "input_transition_time", n1, n2);
  return s;
}

std::string writeLiberty(const LibertyLibrary& lib) {
  std::string s = writeLibertyHeader(lib);
  std::set<std::string> templates;
  for (const auto& c : lib.cells)
    for (const auto& line : split(writeTableTemplates(c), '\n'))
      if (!line.empty()) templates.insert(line);
  for (const auto& t : templates) s += t + "\n";
  for (const auto& c : lib.cells) s += writeLibertyCell(c);
  return s + writeLibertyFooter();
}

} // namespace obleff
