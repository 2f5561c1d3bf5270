// One file per command; each registers its subcommand and its action.
#pragma once
#include "kit/kit.hpp"
#include "sim/cache.hpp"
#include "sim/ngspice.hpp"
#include <CLI/CLI.hpp>
#include <functional>
#include <string>

namespace obleff {

// Options every simulating command shares.
struct CommonOptions {
  std::string kit = "sky130A";
  Devices devices;          // --models, --no-stress
  std::string cacheDir;
  int jobs = 0;
  bool keepDecks = false;
};
CommonOptions& commonOptions();
// The kit with the devices the options chose.
Kit openChosenKit();
void addCommonSimOptions(CLI::App* cmd);
// A simulation context from the common options: decks and logs under workDir.
SimContext makeSimContext(const Kit& kit, Cache& cache, const std::string& workDir);
// This binary's path (the Makefile and `check` run obleff subcommands through it).
std::string selfExecutable();
// Runs `obleff <args>` (its progress goes to our stderr); fails naming the command.
void runSubcommand(const std::string& args);

void setupCornersCommand(CLI::App& app, std::function<void()>& action);
void setupCellsCommand(CLI::App& app, std::function<void()>& action);
void setupCacheCommand(CLI::App& app, std::function<void()>& action);
void setupMepCommand(CLI::App& app, std::function<void()>& action);
void setupCharCommand(CLI::App& app, std::function<void()>& action);
void setupEffortCommand(CLI::App& app, std::function<void()>& action);
void setupCheckCommand(CLI::App& app, std::function<void()>& action);
void setupCompareCommand(CLI::App& app, std::function<void()>& action);

} // namespace obleff
