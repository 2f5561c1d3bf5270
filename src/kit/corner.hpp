// A shipped corner as its Liberty header states it. Missing attributes stay missing.
#pragma once
#include "kit/liberty_ast.hpp"
#include <map>
#include <optional>
#include <string>

namespace obleff {

struct LibertyHeader {
  std::string library;       // "hd"
  std::string file;
  std::string corner;        // "tt_025C_1v80"
  std::optional<std::string> operatingConditions;
  std::optional<double> process, voltage, temperature;   // from operating_conditions, else nom_*
  std::optional<double> nomProcess, nomVoltage, nomTemperature;
  // input_threshold_pct_rise, output_threshold_pct_fall, slew_lower_threshold_pct_rise, ...
  std::map<std::string, std::optional<double>> thresholds;
  std::optional<double> slewDerateFromLibrary;
  std::map<std::string, std::optional<std::string>> units;  // time_unit, capacitive_load_unit, ...
};

const std::vector<std::string>& thresholdAttributeNames();
const std::vector<std::string>& unitAttributeNames();

LibertyHeader readLibertyHeader(const LibertyGroup& library, const std::string& libName,
                                const std::string& file);

// A shipped corner by its name, as the kit names its Liberty files: process (a section
// of sky130.lib.spice), temperature (n for minus), supply (v for the decimal point).
struct ShippedCorner {
  std::string name, process;
  double temperature = 0, vdd = 0;   // C, V
};
// tt_025C_1v80 -> tt, 25 C, 1.80 V; ss_n40C_1v44 -> ss, -40 C, 1.44 V.
ShippedCorner shippedCornerOf(const std::string& name);

// Delay and slew thresholds as fractions of VDD, as decks need them.
struct Thresholds {
  double inputRise = 0.5, inputFall = 0.5, outputRise = 0.5, outputFall = 0.5;
  double slewLowerRise = 0.2, slewUpperRise = 0.8, slewLowerFall = 0.2, slewUpperFall = 0.8;
  double slewDerate = 1.0;
};
// Every threshold must be present in the header: a missing one is an error, never a default.
Thresholds thresholdsFromHeader(const LibertyHeader& h);
Thresholds liberateStyleThresholds();

struct CellLibrary;
// Thresholds and derate of a library from its shipped Liberty headers, which must agree.
Thresholds libraryThresholds(const CellLibrary& lib);

} // namespace obleff
