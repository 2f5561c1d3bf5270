// The corner options every command that reads or writes char results shares.
#pragma once
#include "char/char_store.hpp"
#include <CLI/CLI.hpp>

namespace obleff {

void addCornerOptions(CLI::App* cmd, CornerChoice& c);
// --netlist plain|extracted, for the commands that simulate cells (char, mep, compare).
void addNetlistOption(CLI::App* cmd, std::string& netlist);

} // namespace obleff
