// obleff cache stats|prune
#include "cli/commands.hpp"
#include "sim/cache.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <iostream>

namespace obleff {

void setupCacheCommand(CLI::App& app, std::function<void()>& action) {
  auto* cmd = app.add_subcommand("cache", "inspect or prune the simulation cache");
  cmd->require_subcommand(1);
  static std::string dir = Cache::defaultDir();
  static double maxAgeDays = -1;
  static std::string maxSize;
  auto* stats = cmd->add_subcommand("stats", "entries, bytes, hits and misses of the last run");
  auto* prune = cmd->add_subcommand("prune", "remove entries by age and/or total size (oldest first)");
  for (auto* c : {stats, prune})
    c->add_option("--cache", dir, "cache directory")->capture_default_str();
  prune->add_option("--max-age", maxAgeDays, "days; older entries are removed (-1: no age limit)")
      ->capture_default_str();
  prune->add_option("--max-size", maxSize, "total size to keep, e.g. 500M, 2G (default: no size limit)");
  stats->callback([&action] {
    action = [] {
      Cache c(dir);
      auto s = c.stats();
      std::cout << "cache     " << c.dir() << "\nentries   " << s.entries << "\nbytes     " << s.bytes << "\n";
      if (s.lastHits >= 0)
        std::cout << "last run  " << s.lastHits << " hits, " << s.lastMisses << " misses\n";
      else
        std::cout << "last run  none recorded\n";
    };
  });
  prune->callback([&action] {
    action = [] {
      long long bytes = -1;
      if (!maxSize.empty()) {
        std::string s = toLower(maxSize);
        double mult = 1;
        if (endsWith(s, "k")) mult = 1e3; else if (endsWith(s, "m")) mult = 1e6; else if (endsWith(s, "g")) mult = 1e9;
        if (mult != 1) s.pop_back();
        char* end = nullptr;
        double v = std::strtod(s.c_str(), &end);
        if (end == s.c_str() || *end || v < 0) fail(250, "--max-size '{}': give bytes or 500K, 500M, 2G", maxSize);
        bytes = static_cast<long long>(v * mult);
      }
      if (maxAgeDays < 0 && bytes < 0) fail(251, "cache prune: give --max-age DAYS and/or --max-size SIZE");
      Cache c(dir);
      long n = c.prune(maxAgeDays, bytes);
      auto s = c.stats();
      std::cout << "removed " << n << " entries; " << s.entries << " entries, " << s.bytes << " bytes left\n";
    };
  });
}

} // namespace obleff
