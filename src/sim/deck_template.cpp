#include "sim/deck_template.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cstdlib>
#include <filesystem>
#include <map>
#include <mutex>

namespace obleff {

std::string templatesDir() {
  if (const char* d = std::getenv("OBLEFF_TEMPLATES")) return d;
  // Installed beside the binary's source tree; the build records where that is.
  return std::string(OBLEFF_SOURCE_DIR) + "/templates";
}

DeckTemplate loadDeckTemplate(const std::string& nameOrPath) {
  std::string path = nameOrPath;
  if (path.find('/') == std::string::npos) path = templatesDir() + "/" + nameOrPath + ".sp";
  static std::mutex m;
  static std::map<std::string, DeckTemplate> memo;
  std::lock_guard<std::mutex> lock(m);
  auto it = memo.find(path);
  if (it != memo.end()) return it->second;
  std::string text = readFile(path);
  DeckTemplate t;
  t.path = path;
  const std::string begin = "*@points-begin\n", end = "*@points-end\n";
  auto b = text.find(begin), e = text.find(end);
  if (b == std::string::npos || e == std::string::npos || e < b)
    fail(170, "deck template {} lacks the *@points-begin / *@points-end block", path);
  t.header = text.substr(0, b);
  t.pointBlock = text.substr(b + begin.size(), e - b - begin.size());
  t.footer = text.substr(e + end.size());
  return memo[path] = t;
}

std::string fillTemplate(const std::string& text, const Params& params, const std::string& context) {
  std::string out;
  out.reserve(text.size() + 256);
  size_t p = 0;
  while (true) {
    size_t a = text.find("{{", p);
    if (a == std::string::npos) { out.append(text, p, std::string::npos); break; }
    size_t b = text.find("}}", a);
    if (b == std::string::npos) fail(171, "{}: unclosed '{{{{' in template", context);
    out.append(text, p, a - p);
    std::string key = trim(text.substr(a + 2, b - a - 2));
    auto it = params.find(key);
    if (it == params.end()) fail(172, "{}: template parameter '{}' was not given", context, key);
    out += it->second;
    p = b + 2;
  }
  return out;
}

} // namespace obleff
