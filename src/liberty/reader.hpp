// The Liberty model from the generic tree (kit/liberty_ast): the cells, pins and NLDM
// timing tables of a written or a shipped library, in SI units (time_unit,
// capacitive_load_unit and leakage_power_unit read from the header; leakage values under a
// header without leakage_power_unit are error 457, never read in a default unit).
#pragma once
#include "kit/liberty_ast.hpp"
#include "liberty/model.hpp"

namespace obleff {

LibertyLibrary libraryModel(const LibertyGroup& library, const std::string& path);
const LibertyCell* findCell(const LibertyLibrary& lib, const std::string& name);
const LibertyPin* findPin(const LibertyCell& cell, const std::string& name);

} // namespace obleff
