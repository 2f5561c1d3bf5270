// obleff: re-characterise sky130 hd/hdll cells at new corners, in logical-effort terms.
#include "cli/commands.hpp"
#include "sim/cache.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <chrono>
#include <filesystem>
#include <iostream>

namespace obleff {

CommonOptions& commonOptions() {
  static CommonOptions o;
  return o;
}

Kit openChosenKit() {
  const auto& co = commonOptions();
  return openKit(co.kit, co.devices);
}

SimContext makeSimContext(const Kit& kit, Cache& cache, const std::string& workDir) {
  auto& co = commonOptions();
  SimContext ctx;
  ctx.kit = &kit;
  ctx.cache = &cache;
  ctx.jobs = co.jobs;
  ctx.keepDecks = co.keepDecks;
  ctx.workDir = workDir;
  ctx.slots = processCpuSlots();
  return ctx;
}

std::string selfExecutable() {
  std::error_code ec;
  auto p = std::filesystem::read_symlink("/proc/self/exe", ec);
  return ec ? std::string("obleff") : p.string();
}

void runSubcommand(const std::string& args) {
  std::string cmd = shellQuote(selfExecutable()) + " " + args;
  logInfo("running: " + cmd);
  auto t0 = std::chrono::steady_clock::now();
  int rc = std::system((cmd + " 1>&2").c_str());
  if (rc != 0) fail(710, "`obleff {}` failed (exit {}); its errors are above", args, rc);
  logInfo(fmt::format("done in {:.0f} s: obleff {}", std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(),
                      args.substr(0, args.find(" --"))));
}

void addCommonSimOptions(CLI::App* cmd) {
  auto& o = commonOptions();
  o.cacheDir = Cache::defaultDir();
  o.jobs = defaultJobs();
  cmd->add_option("--kit", o.kit, "process kit under $PDK_ROOT")->capture_default_str();
  cmd->add_option("--models", o.devices.models,
                  "the kit's model set: combined (libs.tech/combined) or binned (libs.tech/ngspice)")
      ->capture_default_str()->check(CLI::IsMember({"combined", "binned"}));
  cmd->add_flag("--no-stress{false}", o.devices.stress,
                "drop every device's layout stress parameters (sa, sb, sd): the devices as obleff <= 0.7 simulated "
                "them, for comparison");
  cmd->add_option("--cache", o.cacheDir, "cache directory of finished simulation points")->capture_default_str();
  cmd->add_option("--jobs,-j", o.jobs, "parallel ngspice runs (default: nproc)")->capture_default_str()
      ->check(CLI::Range(1, 1024));
  cmd->add_flag("--keep-decks", o.keepDecks, "keep every deck and log, not only failed ones");
}

} // namespace obleff

int main(int argc, char** argv) {
  using namespace obleff;
  CLI::App app{"obleff: sky130 hd/hdll cells re-characterised at new corners, in logical-effort terms"};
  app.require_subcommand(1);
  app.get_formatter()->column_width(40);
  bool quiet = false;
  app.add_flag("--quiet,-q", quiet, "no progress on stderr");
  std::function<void()> action;
  setupCornersCommand(app, action);
  setupCellsCommand(app, action);
  setupCacheCommand(app, action);
  setupMepCommand(app, action);
  setupCharCommand(app, action);
  setupEffortCommand(app, action);
  setupCheckCommand(app, action);
  setupCompareCommand(app, action);
  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return app.exit(e);
  }
  setQuiet(quiet);
  try {
    action();
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "Error: " << e.what() << "\n";
    return 2;
  }
  return 0;
}
