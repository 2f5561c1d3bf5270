// Liberty text from the model: one small function per group (header, templates,
// cell, pin, timing, table), as OpenSTA's writer is laid out. Units: 1ns, 1pf, 1V,
// 1mA, 1nW, 1kohm (those of the shipped sky130 libraries).
#pragma once
#include "liberty/model.hpp"
#include <string>

namespace obleff {

std::string writeLibertyHeader(const LibertyLibrary& lib);   // "library (...) {", units, thresholds
std::string writeTableTemplates(const LibertyCell& cell);    // the lu_table_templates a cell's tables name, a line each
std::string writeLibertyCell(const LibertyCell& cell);       // one "cell (...) { ... }" group
std::string writeLibertyFooter();                            // "}"
std::string writeLiberty(const LibertyLibrary& lib);         // all of it

// Unit scale factors the writer uses (value in SI / factor = value in the file).
constexpr double kTimeUnit = 1e-9;
constexpr double kCapUnit = 1e-12;
constexpr double kLeakageUnit = 1e-9;   // leakage_power_unit 1nW
// Tables have at most this many index points per axis (char's --max-points is capped by it).
constexpr size_t kMaxIndexPoints = 32;

} // namespace obleff
