// The generic Liberty tree: groups, simple and complex attributes, defines.
// It knows nothing of cells or timing: the visitors (kit/corner.cpp, liberty/compare) do.
#pragma once
#include <optional>
#include <string>
#include <vector>

namespace obleff {

struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;  // one for simple "a : v;", several for complex "a(v1, v2);"
  bool complex = false;
  int line = 0;
};

struct LibertyGroup {
  std::string type;                 // "library", "cell", "pin", "timing", "cell_rise" ...
  std::vector<std::string> names;   // cell ("sky130_fd_sc_hd__inv_1") -> {"sky130_fd_sc_hd__inv_1"}
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  int line = 0;

  std::string name() const { return names.empty() ? std::string() : names.front(); }
  const LibertyAttribute* attribute(const std::string& n) const;
  std::optional<std::string> simple(const std::string& n) const;
  std::optional<double> number(const std::string& n) const;
  const LibertyGroup* group(const std::string& type, const std::string& name = "") const;
  std::vector<const LibertyGroup*> groupsOf(const std::string& type) const;
};

struct LibertyFile {
  std::string path;
  LibertyGroup library;
};

// Parse a Liberty text; errors name path:line. ".gz" paths are decompressed.
LibertyFile readLibertyFile(const std::string& path);
LibertyGroup parseLiberty(const std::string& text, const std::string& pathForMessages);

// "0.1, 0.2, 0.3" -> numbers; error naming the context on a malformed value.
std::vector<double> parseLibertyNumberList(const std::string& s, const std::string& context);

} // namespace obleff
