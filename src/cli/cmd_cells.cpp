// obleff cells: each named cell in every library, or its same-function twin.
#include "cli/commands.hpp"
#include "kit/kit.hpp"
#include "kit/twins.hpp"
#include "util/error.hpp"

#include <iostream>

namespace obleff {

void setupCellsCommand(CLI::App& app, std::function<void()>& action) {
  auto* cmd = app.add_subcommand("cells", "confirm each listed cell in every library and print the twin pairs");
  static std::string kit = "sky130A", libs = "hd,hdll",
                     cells = std::string(OBLEFF_SOURCE_DIR) + "/tests/cases/cells.txt";
  cmd->add_option("--kit", kit, "process kit under $PDK_ROOT")->capture_default_str();
  cmd->add_option("--libs", libs, "libraries, comma-separated")->capture_default_str();
  cmd->add_option("--cells", cells, "cell list file, one short name a line")->capture_default_str();
  cmd->callback([&action] {
    action = [] {
      Kit k = openKit(kit);
      auto ls = selectLibraries(k, libs);
      auto twins = findTwins(ls, readCellList(cells));
      for (const auto& t : twins) {
        std::string row;
        for (const auto* l : ls) row += fmt::format("{:<32} ", t.cellByLib.at(l->name));
        std::cout << row.substr(0, row.find_last_not_of(' ') + 1) << "\n";
        for (const auto& [lib, note] : t.noteByLib) std::cout << "  # " << note << "\n";
      }
    };
  });
}

} // namespace obleff
