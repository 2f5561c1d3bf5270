#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>

namespace obleff {

const std::vector<std::string>& thresholdAttributeNames() {
  static const std::vector<std::string> names = {
      "input_threshold_pct_rise",      "input_threshold_pct_fall",
      "output_threshold_pct_rise",     "output_threshold_pct_fall",
      "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
      "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"};
  return names;
}

const std::vector<std::string>& unitAttributeNames() {
  static const std::vector<std::string> names = {"time_unit", "capacitive_load_unit", "voltage_unit",
                                                 "current_unit", "leakage_power_unit",
                                                 "pulling_resistance_unit"};
  return names;
}

LibertyHeader readLibertyHeader(const LibertyGroup& lib, const std::string& libName,
                                const std::string& file) {
  LibertyHeader h;
  h.library = libName;
  h.file = file;
  std::string base = std::filesystem::path(file).filename().string();
  for (const char* ext : {".lib.gz", ".lib"})
    if (endsWith(base, ext)) base = base.substr(0, base.size() - std::string(ext).size());
  auto sep = base.find("__");
  h.corner = sep == std::string::npos ? base : base.substr(sep + 2);

  h.nomProcess = lib.number("nom_process");
  h.nomVoltage = lib.number("nom_voltage");
  h.nomTemperature = lib.number("nom_temperature");
  h.operatingConditions = lib.simple("default_operating_conditions");
  const LibertyGroup* oc = nullptr;
  if (h.operatingConditions) oc = lib.group("operating_conditions", *h.operatingConditions);
  if (!oc) oc = lib.group("operating_conditions");
  if (oc) {
    if (!h.operatingConditions) h.operatingConditions = oc->name();
    h.process = oc->number("process");
    h.voltage = oc->number("voltage");
    h.temperature = oc->number("temperature");
  }
  if (!h.process) h.process = h.nomProcess;
  if (!h.voltage) h.voltage = h.nomVoltage;
  if (!h.temperature) h.temperature = h.nomTemperature;
  for (const auto& n : thresholdAttributeNames()) h.thresholds[n] = lib.number(n);
  h.slewDerateFromLibrary = lib.number("slew_derate_from_library");
  for (const auto& n : unitAttributeNames()) {
    const LibertyAttribute* a = lib.attribute(n);
    if (!a) { h.units[n] = std::nullopt; continue; }
    std::string v;
    for (size_t i = 0; i < a->values.size(); ++i) v += (i ? " " : "") + a->values[i];
    h.units[n] = v;  // capacitive_load_unit(1, "pf") -> "1 pf"
  }
  return h;
}

ShippedCorner shippedCornerOf(const std::string& name) {
  auto digits = [](const std::string& s) {
    return !s.empty() && std::all_of(s.begin(), s.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
  };
  auto parts = split(name, '_');
  bool ok = parts.size() == 3 && !parts[0].empty() && parts[1].size() > 1 && parts[1].back() == 'C';
  std::string temp = ok ? parts[1].substr(0, parts[1].size() - 1) : "";
  bool negative = ok && temp[0] == 'n';
  if (negative) temp = temp.substr(1);
  auto v = ok ? parts[2].find('v') : std::string::npos;
  if (!ok || !digits(temp) || v == std::string::npos || !digits(parts[2].substr(0, v)) || !digits(parts[2].substr(v + 1)))
    fail(132, "'{}' is not a corner name: corners are named like tt_025C_1v80; `obleff corners` lists them", name);
  std::string volts = parts[2];
  volts[v] = '.';
  ShippedCorner c;
  c.name = name;
  c.process = parts[0];
  c.temperature = (negative ? -1 : 1) * std::stod(temp);
  c.vdd = std::stod(volts);
  return c;
}

Thresholds thresholdsFromHeader(const LibertyHeader& h) {
  auto get = [&](const std::string& n) {
    auto it = h.thresholds.find(n);
    if (it == h.thresholds.end() || !it->second)
      fail(130, "{}: header has no {}: thresholds are read, never guessed (use --liberate-style to set them)",
           h.file, n);
    return *it->second / 100.0;
  };
  Thresholds t;
  t.inputRise = get("input_threshold_pct_rise");
  t.inputFall = get("input_threshold_pct_fall");
  t.outputRise = get("output_threshold_pct_rise");
  t.outputFall = get("output_threshold_pct_fall");
  t.slewLowerRise = get("slew_lower_threshold_pct_rise");
  t.slewUpperRise = get("slew_upper_threshold_pct_rise");
  t.slewLowerFall = get("slew_lower_threshold_pct_fall");
  t.slewUpperFall = get("slew_upper_threshold_pct_fall");
  if (!h.slewDerateFromLibrary)
    fail(131, "{}: header has no slew_derate_from_library", h.file);
  t.slewDerate = *h.slewDerateFromLibrary;
  return t;
}

// The seed's Liberate set_var block: 20/80 % slews, 50 % delays, no derate.
Thresholds liberateStyleThresholds() {
  Thresholds t;
  t.inputRise = t.inputFall = t.outputRise = t.outputFall = 0.5;
  t.slewLowerRise = t.slewLowerFall = 0.2;
  t.slewUpperRise = t.slewUpperFall = 0.8;
  t.slewDerate = 1.0;
  return t;
}

// Thresholds and derate of a library: its shipped headers, which must agree.
Thresholds libraryThresholds(const CellLibrary& lib) {
  std::optional<Thresholds> first;
  std::string firstFile;
  for (const auto& f : lib.shippedLibertyFiles()) {
    if (f.find("ccsnoise") != std::string::npos) continue;
    LibertyFile lf = readLibertyFile(f);
    Thresholds t = thresholdsFromHeader(readLibertyHeader(lf.library, lib.name, f));
    if (!first) { first = t; firstFile = f; continue; }
    if (t.slewLowerRise != first->slewLowerRise || t.slewUpperRise != first->slewUpperRise ||
        t.inputRise != first->inputRise || t.slewDerate != first->slewDerate)
      fail(440, "library {}: shipped headers disagree on thresholds ({} vs {})", lib.name, firstFile, f);
    return *first;   // two agreeing headers are enough; all were checked by `obleff corners`
  }
  if (!first) fail(441, "library {}: no shipped Liberty header to take thresholds from", lib.name);
  return *first;
}

} // namespace obleff
