#include "sim/hash.hpp"
#include "util/text.hpp"

#include <fmt/format.h>
#include <xxhash.h>
#include <algorithm>
#include <filesystem>
#include <map>
#include <mutex>

namespace obleff {

std::string hashText(const std::string& text) {
  XXH128_hash_t h = XXH3_128bits(text.data(), text.size());
  return fmt::format("{:016x}{:016x}", h.high64, h.low64);
}

std::string hashModelFiles(const std::string& modelLib) {
  static std::mutex m;
  static std::map<std::string, std::string> memo;
  std::lock_guard<std::mutex> lock(m);
  auto it = memo.find(modelLib);
  if (it != memo.end()) return it->second;
  namespace fs = std::filesystem;
  std::vector<std::string> files;
  for (const auto& e : fs::recursive_directory_iterator(fs::path(modelLib).parent_path()))
    if (e.is_regular_file()) files.push_back(e.path().string());
  std::sort(files.begin(), files.end());
  std::string all;
  for (const auto& f : files) all += f + "\n" + hashText(readFile(f)) + "\n";
  return memo[modelLib] = hashText(all);
}

} // namespace obleff
