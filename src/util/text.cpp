#include "util/text.hpp"
#include "util/error.hpp"

#include <zlib.h>
#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace obleff {

std::string readFile(const std::string& path) {
  if (!std::filesystem::exists(path))
    fail(101, "file not found: {}", path);
  if (endsWith(path, ".gz")) {
    gzFile gz = gzopen(path.c_str(), "rb");
    if (!gz) fail(102, "cannot open {}: {}", path, std::strerror(errno));
    gzbuffer(gz, 1 << 20);
    std::string out;
    std::vector<char> buf(1 << 20);
    int n;
    while ((n = gzread(gz, buf.data(), static_cast<unsigned>(buf.size()))) > 0)
      out.append(buf.data(), static_cast<size_t>(n));
    int err = 0;
    const char* msg = gzerror(gz, &err);
    gzclose(gz);
    if (n < 0 || (err != Z_OK && err != Z_STREAM_END))
      fail(103, "{}: corrupt gzip data ({})", path, msg ? msg : "?");
    return out;
  }
  std::ifstream in(path, std::ios::binary);
  if (!in) fail(102, "cannot open {}: {}", path, std::strerror(errno));
  std::string out;
  in.seekg(0, std::ios::end);
  out.resize(static_cast<size_t>(in.tellg()));
  in.seekg(0);
  in.read(out.data(), static_cast<std::streamsize>(out.size()));
  return out;
}

// Write to a temporary beside the target, then rename: a killed run or a full
// disk never leaves a half-written file under the final name.
void writeFileAtomic(const std::string& path, const std::string& text) {
  namespace fs = std::filesystem;
  fs::path target(path);
  if (target.has_parent_path()) {
    std::error_code ec;
    fs::create_directories(target.parent_path(), ec);
    if (ec) fail(104, "cannot create directory {}: {}", target.parent_path().string(), ec.message());
  }
  std::string tmp = path + ".tmp." + std::to_string(::getpid()) + "." +
                    std::to_string(reinterpret_cast<uintptr_t>(&text) & 0xffff);
  FILE* f = std::fopen(tmp.c_str(), "wb");
  if (!f) fail(105, "cannot write {}: {} (check permissions and free space)", path, std::strerror(errno));
  size_t n = std::fwrite(text.data(), 1, text.size(), f);
  bool ok = n == text.size() && std::fflush(f) == 0 && ::fsync(fileno(f)) == 0;
  int err = errno;
  ok = (std::fclose(f) == 0) && ok;
  if (!ok) {
    std::remove(tmp.c_str());
    fail(106, "writing {} failed: {} (disk full?)", path, std::strerror(err));
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    err = errno;
    std::remove(tmp.c_str());
    fail(106, "renaming {} failed: {}", path, std::strerror(err));
  }
}

std::string trim(std::string_view s) {
  size_t b = 0, e = s.size();
  while (b < e && std::isspace(static_cast<unsigned char>(s[b]))) ++b;
  while (e > b && std::isspace(static_cast<unsigned char>(s[e - 1]))) --e;
  return std::string(s.substr(b, e - b));
}

std::string toLower(std::string_view s) {
  std::string r(s);
  for (auto& c : r) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return r;
}

std::vector<std::string> split(std::string_view s, char sep) {
  std::vector<std::string> out;
  size_t start = 0;
  for (size_t i = 0; i <= s.size(); ++i) {
    if (i == s.size() || s[i] == sep) {
      out.emplace_back(s.substr(start, i - start));
      start = i + 1;
    }
  }
  return out;
}

std::vector<std::string> splitWhitespace(std::string_view s) {
  std::vector<std::string> out;
  size_t i = 0;
  while (i < s.size()) {
    while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    size_t b = i;
    while (i < s.size() && !std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    if (i > b) out.emplace_back(s.substr(b, i - b));
  }
  return out;
}

bool startsWith(std::string_view s, std::string_view p) { return s.substr(0, p.size()) == p; }
bool endsWith(std::string_view s, std::string_view p) {
  return s.size() >= p.size() && s.substr(s.size() - p.size()) == p;
}

std::optional<double> parseSpiceNumber(std::string_view s) {
  std::string str(s);
  if (str.empty()) return std::nullopt;
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(str.c_str(), &end);
  if (end == str.c_str() || errno == ERANGE) return std::nullopt;
  std::string suffix = toLower(std::string_view(end));
  double scale = 1.0;
  if (suffix.empty()) scale = 1.0;
  else if (startsWith(suffix, "meg")) scale = 1e6;
  else if (startsWith(suffix, "mil")) scale = 25.4e-6;
  else {
    switch (suffix[0]) {
      case 'f': scale = 1e-15; break;
      case 'p': scale = 1e-12; break;
      case 'n': scale = 1e-9; break;
      case 'u': scale = 1e-6; break;
      case 'm': scale = 1e-3; break;
      case 'k': scale = 1e3; break;
      case 'g': scale = 1e9; break;
      case 't': scale = 1e12; break;
      case 'a': scale = 1e-18; break;
      default: return std::nullopt;
    }
  }
  return v * scale;
}

std::optional<double> parseQuantity(std::string_view s, std::string_view unit) {
  std::string str = trim(s);
  if (str.empty()) return std::nullopt;
  // A bare number is refused where a unit is expected: "20" for a load is ambiguous.
  char last = str.back();
  if (std::isdigit(static_cast<unsigned char>(last)) || last == '.') return std::nullopt;
  if (auto v = parseSpiceNumber(str)) return v;   // "20f", "20fF", "1.5ns"
  std::string low = toLower(str), u = toLower(unit);
  if (!u.empty() && endsWith(low, u))              // "0.4V"
    return parseSpiceNumber(str.substr(0, str.size() - u.size()));
  return std::nullopt;
}

std::string formatDouble(double v, int significant) {
  return fmt::format("{:.{}g}", v, significant);
}

std::string shellQuote(const std::string& s) {
  std::string r = "'";
  for (char c : s) {
    if (c == '\'') r += "'\\''";
    else r += c;
  }
  return r + "'";
}

std::vector<std::map<std::string, std::string>> readCsv(const std::string& path) {
  auto lines = split(readFile(path), '\n');
  std::vector<std::map<std::string, std::string>> rows;
  if (lines.empty()) return rows;
  auto head = split(lines[0], ',');
  for (size_t i = 1; i < lines.size(); ++i) {
    if (trim(lines[i]).empty()) continue;
    auto f = split(lines[i], ',');
    std::map<std::string, std::string> r;
    for (size_t k = 0; k < head.size() && k < f.size(); ++k) r[head[k]] = f[k];
    rows.push_back(r);
  }
  return rows;
}

} // namespace obleff
