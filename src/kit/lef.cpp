#include "kit/lef.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <map>
#include <mutex>
#include <sstream>

namespace obleff {

LefSize readLefSize(const std::string& lefPath, const std::string& macro) {
  // The merged LEF is read once per process and kept: every cell asks for its size.
  static std::mutex m;
  static std::map<std::string, std::map<std::string, LefSize>> cache;
  std::lock_guard<std::mutex> lock(m);
  auto it = cache.find(lefPath);
  if (it == cache.end()) {
    std::map<std::string, LefSize> sizes;
    std::istringstream in(readFile(lefPath));
    std::string line, current;
    while (std::getline(in, line)) {
      auto t = splitWhitespace(line);
      if (t.size() >= 2 && t[0] == "MACRO") current = t[1];
      else if (t.size() >= 4 && t[0] == "SIZE" && t[2] == "BY" && !current.empty()) {
        auto w = parseSpiceNumber(t[1]), h = parseSpiceNumber(t[3]);
        if (w && h) sizes[current] = {*w, *h};
      } else if (t.size() >= 2 && t[0] == "END" && t[1] == current) current.clear();
    }
    it = cache.emplace(lefPath, std::move(sizes)).first;
  }
  auto s = it->second.find(macro);
  if (s == it->second.end()) fail(150, "cell {} has no MACRO with SIZE in {}", macro, lefPath);
  return s->second;
}

} // namespace obleff
