#include "cli/corner_choice.hpp"

namespace obleff {

void addCornerOptions(CLI::App* cmd, CornerChoice& c) {
  cmd->add_option("--vdd", c.vdd, "supply: mep (the stored `obleff mep` result of the library's inv_1) or volts")
      ->capture_default_str();
  cmd->add_option("--temp", c.temp, "temperature (C)")->capture_default_str();
  cmd->add_option("--process", c.process, "process section of sky130.lib.spice")->capture_default_str()
      ->check(CLI::IsMember({"tt", "ss", "ff", "sf", "fs"}));
  cmd->add_option("--out", c.out, "results folder (where `obleff mep` and `obleff char` store results)")
      ->capture_default_str();
}

void addNetlistOption(CLI::App* cmd, std::string& netlist) {
  cmd->add_option("--netlist", netlist,
                  "transistor netlists: plain (the kit's CDL, its sa/sb/sd constant on every device) or extracted (each "
                  "cell re-extracted from its layout with Magic: wiring capacitance, junctions, each device's own sa/sb/sd)")
      ->capture_default_str()->check(CLI::IsMember({"plain", "extracted"}));
}

} // namespace obleff
