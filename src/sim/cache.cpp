#include "sim/cache.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <nlohmann/json.hpp>
#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <vector>

namespace obleff {
namespace fs = std::filesystem;

std::string Cache::defaultDir() {
  if (const char* d = std::getenv("OBLEFF_CACHE"); d && *d) return d;
  if (const char* x = std::getenv("XDG_CACHE_HOME"); x && *x) return std::string(x) + "/obleff";
  if (const char* h = std::getenv("HOME"); h && *h) return std::string(h) + "/.cache/obleff";
  return "/tmp/obleff-cache";
}

Cache::Cache(std::string dir) : dir_(std::move(dir)) {
  std::error_code ec;
  fs::create_directories(dir_ + "/points", ec);
  std::string probe = dir_ + "/.write-probe";
  std::ofstream f(probe);
  if (ec || !f)
    fail(180, "cache directory {} is not writable: choose another with --cache DIR", dir_);
  f.close();
  fs::remove(probe, ec);
}

std::string Cache::pathOf(const std::string& key) const {
  return dir_ + "/points/" + key.substr(0, 2) + "/" + key + ".json";
}

std::optional<Measures> Cache::get(const std::string& key) {
  std::string p = pathOf(key);
  std::ifstream in(p);
  if (!in) { ++misses_; return std::nullopt; }
  try {
    auto j = nlohmann::json::parse(in);
    if (!j.value("complete", false) || j.value("key", "") != key) { ++misses_; return std::nullopt; }
    Measures m;
    for (auto& [k, v] : j.at("measures").items()) m[k] = v.get<double>();
    ++hits_;
    return m;
  } catch (const std::exception&) {
    ++misses_;   // truncated or foreign file: simulate again, never trust it
    return std::nullopt;
  }
}

void Cache::put(const std::string& key, const Measures& m, const std::string& label) {
  nlohmann::json j;
  j["key"] = key;
  j["label"] = label;
  j["measures"] = m;
  j["complete"] = true;
  writeFileAtomic(pathOf(key), j.dump());
}

void Cache::recordRun() const {
  nlohmann::json j;
  j["hits"] = hits_.load();
  j["misses"] = misses_.load();
  try { writeFileAtomic(dir_ + "/last_run.json", j.dump()); } catch (const Error&) {}
}

Cache::Stats Cache::stats() const {
  Stats s;
  std::error_code ec;
  for (auto it = fs::recursive_directory_iterator(dir_ + "/points", ec); it != fs::recursive_directory_iterator(); ++it) {
    if (it->is_regular_file() && endsWith(it->path().string(), ".json")) {
      ++s.entries;
      s.bytes += static_cast<long long>(it->file_size());
    }
  }
  std::ifstream in(dir_ + "/last_run.json");
  if (in) {
    try {
      auto j = nlohmann::json::parse(in);
      s.lastHits = j.value("hits", -1L);
      s.lastMisses = j.value("misses", -1L);
    } catch (const std::exception&) {}
  }
  return s;
}

long Cache::prune(double maxAgeDays, long long maxBytes) const {
  struct Entry { fs::path p; fs::file_time_type t; long long size; };
  std::vector<Entry> entries;
  std::error_code ec;
  for (auto it = fs::recursive_directory_iterator(dir_ + "/points", ec); it != fs::recursive_directory_iterator(); ++it)
    if (it->is_regular_file())
      entries.push_back({it->path(), it->last_write_time(), static_cast<long long>(it->file_size())});
  std::sort(entries.begin(), entries.end(), [](const Entry& a, const Entry& b) { return a.t < b.t; });
  long removed = 0;
  auto now = fs::file_time_type::clock::now();
  long long total = 0;
  for (const auto& e : entries) total += e.size;
  for (const auto& e : entries) {
    bool old = maxAgeDays >= 0 &&
               std::chrono::duration<double>(now - e.t).count() > maxAgeDays * 86400.0;
    bool over = maxBytes >= 0 && total > maxBytes;
    if (!old && !over) continue;
    if (fs::remove(e.p, ec)) { ++removed; total -= e.size; }
  }
  return removed;
}

} // namespace obleff
