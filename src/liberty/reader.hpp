// The Liberty model from the generic tree (kit/liberty_ast): the cells, pins and NLDM
// timing tables of a written or a shipped library, in SI units, each read in its header's unit
// and never in a default one (Liberty's defaults are not what a reader would guess): time_unit
// (450) and capacitive_load_unit (452) always; voltage_unit where nom_voltage or an
// internal_power table is read (936); leakage_power_unit where a leakage value is (457).
// current_unit and pulling_resistance_unit are not read: obleff reads no current or resistance.
#pragma once
#include "kit/liberty_ast.hpp"
#include "liberty/model.hpp"

namespace obleff {

LibertyLibrary libraryModel(const LibertyGroup& library, const std::string& path);
const LibertyCell* findCell(const LibertyLibrary& lib, const std::string& name);
const LibertyPin* findPin(const LibertyCell& cell, const std::string& name);

} // namespace obleff
