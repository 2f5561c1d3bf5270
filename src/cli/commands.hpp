// One file per command; each registers its subcommand and its action.
#pragma once
#include <CLI/CLI.hpp>
#include <functional>
#include <string>

namespace obleff {

// Options every simulating command shares.
struct CommonOptions {
  std::string kit = "sky130A";
  std::string cacheDir;
  int jobs = 0;
  bool keepDecks = false;
};
CommonOptions& commonOptions();
void addCommonSimOptions(CLI::App* cmd);

void setupCornersCommand(CLI::App& app, std::function<void()>& action);
void setupCellsCommand(CLI::App& app, std::function<void()>& action);
void setupCacheCommand(CLI::App& app, std::function<void()>& action);
void setupMepCommand(CLI::App& app, std::function<void()>& action);
void setupCharCommand(CLI::App& app, std::function<void()>& action);

} // namespace obleff
