#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cctype>
#include <cstdlib>
#include <initializer_list>
#include <optional>

namespace obleff {

namespace {

double timeUnitOf(const LibertyGroup& lib, const std::string& path) {
  auto u = lib.simple("time_unit");
  if (!u) fail(450, "{}: the header states no time_unit: add one (e.g. time_unit : \"1ns\";), no default is guessed", path);
  std::string s = toLower(*u);
  double scale = s.find("ps") != std::string::npos ? 1e-12 : s.find("ns") != std::string::npos ? 1e-9 :
                 s.find("us") != std::string::npos ? 1e-6 : 0;
  if (scale == 0) fail(451, "{}: time_unit \"{}\" not understood", path, *u);
  return std::atof(s.c_str()) * scale;
}

double capUnitOf(const LibertyGroup& lib, const std::string& path) {
  const LibertyAttribute* a = lib.attribute("capacitive_load_unit");
  if (!a || a->values.size() != 2)
    fail(452, "{}: the header states no capacitive_load_unit: add one (e.g. capacitive_load_unit (1, pf);), no default "
              "is guessed", path);
  std::string u = toLower(a->values[1]);
  double scale = u == "pf" ? 1e-12 : u == "ff" ? 1e-15 : 0;
  if (scale == 0) fail(453, "{}: capacitive_load_unit unit \"{}\" not understood", path, a->values[1]);
  return std::atof(a->values[0].c_str()) * scale;
}

// A unit attribute "<number><unit>" ("1nW", "1mV") in SI by its table of units; none when the
// header states none; error `notUnderstood` for a unit outside the table.
using UnitTable = std::initializer_list<std::pair<const char*, double>>;
std::optional<double> unitOf(const LibertyGroup& lib, const std::string& attribute, UnitTable units,
                             int notUnderstood, const std::string& path) {
  auto u = lib.simple(attribute);
  if (!u) return std::nullopt;
  std::string t = toLower(trim(*u));
  size_t n = 0;
  while (n < t.size() && (std::isdigit(static_cast<unsigned char>(t[n])) || t[n] == '.')) ++n;
  double mult = n ? std::atof(t.substr(0, n).c_str()) : 1;
  std::string rest = t.substr(n);
  std::string known;
  for (auto [name, scale] : units) {
    if (rest == name) return mult * scale;
    known += (known.empty() ? "" : ", ") + std::string(name);
  }
  fail(notUnderstood, "{}: {} \"{}\" not understood (obleff reads units of {})", path, attribute, *u, known);
}

// voltage_unit: "1V" -> 1, "1mV" -> 1e-3 (V).
std::optional<double> voltageUnitOf(const LibertyGroup& lib, const std::string& path) {
  return unitOf(lib, "voltage_unit", {{"v", 1}, {"mv", 1e-3}}, 937, path);
}

// leakage_power_unit: "1nW" -> 1e-9 (W).
std::optional<double> leakageUnitOf(const LibertyGroup& lib, const std::string& path) {
  return unitOf(lib, "leakage_power_unit", {{"w", 1}, {"mw", 1e-3}, {"uw", 1e-6}, {"nw", 1e-9}, {"pw", 1e-12}, {"fw", 1e-15}},
                456, path);
}

std::optional<TableModel> table(const LibertyGroup& timing, const std::string& kind, double tu, double cu,
                                const std::string& ctx, double valueUnit = 0) {
  const LibertyGroup* g = timing.group(kind);
  if (!g || g->name() == "scalar") return std::nullopt;
  const LibertyAttribute* i1 = g->attribute("index_1");
  const LibertyAttribute* i2 = g->attribute("index_2");
  const LibertyAttribute* v = g->attribute("values");
  if (i1 && !i2 && v && v->values.size() == 1) {   // one axis (an input pin's internal_power)
    TableModel t;
    for (double x : parseLibertyNumberList(i1->values.at(0), ctx)) t.index1.push_back(x * tu);
    for (double x : parseLibertyNumberList(v->values.at(0), ctx)) t.values.push_back({x * (valueUnit ? valueUnit : tu)});
    if (t.values.size() != t.index1.size())
      fail(455, "{} line {}: {} has {} values for {} index_1 points", ctx, g->line, kind, t.values.size(), t.index1.size());
    return t;
  }
  if (!i1 || !i2 || !v)
    fail(454, "{} line {}: {} without inline index_1/index_2/values (template indices are not read)", ctx, g->line, kind);
  TableModel t;
  for (double x : parseLibertyNumberList(i1->values.at(0), ctx)) t.index1.push_back(x * tu);
  for (double x : parseLibertyNumberList(i2->values.at(0), ctx)) t.index2.push_back(x * cu);
  for (const auto& row : v->values) {
    std::vector<double> r;
    for (double x : parseLibertyNumberList(row, ctx)) r.push_back(x * (valueUnit ? valueUnit : tu));
    if (r.size() != t.index2.size())
      fail(455, "{} line {}: {} row of {} values for {} index_2 points", ctx, g->line, kind, r.size(), t.index2.size());
    t.values.push_back(r);
  }
  if (t.values.size() != t.index1.size())
    fail(455, "{} line {}: {} has {} rows for {} index_1 points", ctx, g->line, kind, t.values.size(), t.index1.size());
  return t;
}

} // namespace

LibertyLibrary libraryModel(const LibertyGroup& lib, const std::string& path) {
  LibertyLibrary L;
  L.name = lib.name();
  double tu = timeUnitOf(lib, path), cu = capUnitOf(lib, path);
  const std::optional<double> leakageUnit = leakageUnitOf(lib, path);
  // A leakage value is read only in its header's unit: guessing one (Liberty's 1 uW, or the
  // kit's 1 nW) would put a library 1000x off without a word.
  auto leakage = [&](double v, const std::string& cell) {
    if (!leakageUnit)
      fail(457, "{}: cell {} has leakage values but the header states no leakage_power_unit: add one "
                "(e.g. leakage_power_unit : \"1nW\";)", path, cell);
    return v * *leakageUnit;
  };
  // A voltage (nom_voltage) and internal energy (voltage_unit^2 x capacitive_load_unit) are read
  // only in the header's voltage_unit: a missing one is not taken as 1V.
  const std::optional<double> voltageUnitStated = voltageUnitOf(lib, path);
  auto voltageUnit = [&](const std::string& what) {
    if (!voltageUnitStated)
      fail(936, "{}: {} is read in voltage_unit, which the header does not state: add one (e.g. voltage_unit : "
                "\"1V\";), no default is guessed", path, what);
    return *voltageUnitStated;
  };
  if (auto v = lib.number("nom_voltage")) L.voltage = *v * voltageUnit("nom_voltage");
  if (auto t = lib.number("nom_temperature")) L.temperature = *t;
  if (auto d = lib.number("slew_derate_from_library")) L.slewDerate = *d;
  for (const LibertyGroup* cg : lib.groupsOf("cell")) {
    LibertyCell c;
    c.name = cg->name();
    if (auto a = cg->number("area")) c.area = *a;
    if (auto f = cg->simple("cell_footprint")) c.footprint = *f;
    if (auto v = cg->number("cell_leakage_power")) c.cellLeakagePower = leakage(*v, c.name);
    for (const LibertyGroup* lg : cg->groupsOf("leakage_power")) {
      auto v = lg->number("value");
      if (!v)
        fail(458, "{} line {}: cell {} has a leakage_power group (when \"{}\") without a value: give it one or "
                  "drop the group", path, lg->line, c.name, lg->simple("when").value_or(""));
      c.leakage.push_back({lg->simple("when").value_or(""), leakage(*v, c.name)});
    }
    for (const LibertyGroup* pg : cg->groupsOf("pin")) {
      LibertyPin p;
      p.name = pg->name();
      p.direction = pg->simple("direction").value_or("");
      if (auto v = pg->number("capacitance")) p.capacitance = *v * cu;
      if (auto v = pg->number("rise_capacitance")) p.riseCapacitance = *v * cu;
      if (auto v = pg->number("fall_capacitance")) p.fallCapacitance = *v * cu;
      p.function = pg->simple("function").value_or("");
      p.threeState = pg->simple("three_state").value_or("");
      if (auto v = pg->number("max_capacitance")) p.maxCapacitance = *v * cu;
      if (auto v = pg->number("max_transition")) p.maxTransition = *v * tu;
      for (const LibertyGroup* tg : pg->groupsOf("timing")) {
        TimingGroup t;
        t.relatedPin = tg->simple("related_pin").value_or("");
        t.timingSense = tg->simple("timing_sense").value_or("");
        t.timingType = tg->simple("timing_type").value_or("combinational");
        t.when = tg->simple("when").value_or("");
        t.sdfCond = tg->simple("sdf_cond").value_or("");
        std::string ctx = fmt::format("{} cell {} pin {}", path, c.name, p.name);
        t.cellRise = table(*tg, "cell_rise", tu, cu, ctx);
        t.cellFall = table(*tg, "cell_fall", tu, cu, ctx);
        t.riseTransition = table(*tg, "rise_transition", tu, cu, ctx);
        t.fallTransition = table(*tg, "fall_transition", tu, cu, ctx);
        p.timing.push_back(t);
      }
      // internal_power: output pins' on slew x load, input pins' on the slew alone.
      for (const LibertyGroup* ig : pg->groupsOf("internal_power")) {
        const LibertyGroup* rp = ig->group("rise_power");
        if (!rp || rp->name() == "scalar") continue;
        PowerGroup g;
        g.relatedPin = ig->simple("related_pin").value_or("");
        g.when = ig->simple("when").value_or("");
        std::string ctx = fmt::format("{} cell {} pin {} internal_power", path, c.name, p.name);
        const double vu = voltageUnit("the internal_power of cell " + c.name + " pin " + p.name);
        const double eu = vu * vu * cu;
        g.risePower = table(*ig, "rise_power", tu, cu, ctx, eu);
        g.fallPower = table(*ig, "fall_power", tu, cu, ctx, eu);
        p.internalPower.push_back(g);
      }
      c.pins.push_back(p);
    }
    L.cells.push_back(c);
  }
  return L;
}

const LibertyCell* findCell(const LibertyLibrary& lib, const std::string& name) {
  for (const auto& c : lib.cells)
    if (c.name == name) return &c;
  return nullptr;
}

const LibertyPin* findPin(const LibertyCell& cell, const std::string& name) {
  for (const auto& p : cell.pins)
    if (p.name == name) return &p;
  return nullptr;
}

} // namespace obleff
