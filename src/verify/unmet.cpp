#include "verify/unmet.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>

namespace obleff {

namespace {

// A table line split into its cells; "\|" stays inside its cell, as |.
std::vector<std::string> cells(const std::string& line) {
  std::vector<std::string> out;
  std::string cur;
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] == '\\' && i + 1 < line.size() && line[i + 1] == '|') {
      cur += '|';
      ++i;
    } else if (line[i] == '|') {
      out.push_back(trim(cur));
      cur.clear();
    } else {
      cur += line[i];
    }
  }
  out.push_back(trim(cur));
  return out;   // out[0] is what stands before the first |
}

std::string withoutBlanks(const std::string& s) {
  std::string out;
  for (char c : s)
    if (c != ' ' && c != '\t') out += c;
  return out;
}

bool nameChar(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '/'; }

} // namespace

std::vector<UnmetRow> readUnmet(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail(740, "{} cannot be read: check reads UNMET.md (--unmet) for the checks not met yet", path);
  std::vector<UnmetRow> rows;
  // The header (any spacing), then its |---| line, then rows until the first line that is not
  // the table's: as scripts/unmet.sh reads it.
  int state = 0;
  int lineNo = 0;
  std::string line;
  while (std::getline(in, line)) {
    ++lineNo;
    if (state == 0) {
      if (withoutBlanks(line) == "|id|what|bound|measured|why|since|") state = 1;
    } else if (state == 1) {
      state = 2;
    } else if (trim(line).rfind('|', 0) == 0) {
      // Six cells between pipes, an id U<n> and a what: a row read any other way could list a
      // failed check it does not mean, or none it does.
      auto c = cells(line);
      bool idOk = c.size() > 1 && c[1].size() > 1 && c[1][0] == 'U' &&
                  std::all_of(c[1].begin() + 1, c[1].end(), [](char ch) { return std::isdigit(static_cast<unsigned char>(ch)); });
      if (c.size() != 8 || !c.front().empty() || !c.back().empty() || !idOk || c[2].empty())
        fail(934, "{}:{}: a row of the UNMET table that does not parse ({} cells, id \"{}\"): write it as "
                  "| U<n> | what | bound | measured | why | since | (a | inside a cell as \\|)",
             path, lineNo, c.size() >= 2 ? c.size() - 2 : 0, c.size() > 1 ? c[1] : "");
      rows.push_back({c[1], c[2], c[4]});
    } else {
      break;
    }
  }
  if (state == 0) fail(741, "{} has no table with the header | id | what | bound | measured | why | since |", path);
  return rows;
}

const UnmetRow* rowListing(const std::vector<UnmetRow>& rows, const std::string& findingWhat) {
  if (findingWhat.empty()) return nullptr;
  for (const auto& r : rows)
    for (size_t at = r.what.find(findingWhat); at != std::string::npos; at = r.what.find(findingWhat, at + 1)) {
      size_t end = at + findingWhat.size();
      bool pre = at > 0 && (nameChar(r.what[at - 1]) || r.what[at - 1] == '.');
      bool post = end < r.what.size() && nameChar(r.what[end]);
      if (!pre && !post) return &r;
    }
  return nullptr;
}

} // namespace obleff
