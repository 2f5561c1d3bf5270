// Finished simulation points, one small JSON file each, keyed by the hash of the
// point's deck text + model files + ngspice version. Written atomically: a killed run
// or a full disk never leaves an entry that reads back as valid.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <atomic>

namespace obleff {

using Measures = std::map<std::string, double>;

class Cache {
public:
  explicit Cache(std::string dir);   // creates the folder; error if unwritable
  const std::string& dir() const { return dir_; }
  std::optional<Measures> get(const std::string& key);
  void put(const std::string& key, const Measures& m, const std::string& label);
  long hits() const { return hits_; }
  long misses() const { return misses_; }
  void recordRun() const;            // hits/misses of this run, read by `cache stats`

  struct Stats { long entries = 0; long long bytes = 0; long lastHits = -1, lastMisses = -1; };
  Stats stats() const;
  // Remove entries older than maxAgeDays (if >= 0), then oldest until under maxBytes (if >= 0).
  long prune(double maxAgeDays, long long maxBytes) const;

  static std::string defaultDir();   // $OBLEFF_CACHE, else $XDG_CACHE_HOME/obleff, else ~/.cache/obleff

private:
  std::string pathOf(const std::string& key) const;
  std::string dir_;
  std::atomic<long> hits_{0}, misses_{0};
};

} // namespace obleff
