#include "verify/unproven.hpp"
#include "kit/corner.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>

namespace obleff {

namespace {

std::vector<std::string> tableCells(const std::string& line) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : line) {
    if (c == '|') {
      out.push_back(trim(cur));
      cur.clear();
    } else {
      cur += c;
    }
  }
  out.push_back(trim(cur));
  return out;   // out[0]: before the first |, out.back(): after the last
}

std::string withoutBlanks(const std::string& s) {
  std::string out;
  for (char c : s)
    if (c != ' ' && c != '\t') out += c;
  return out;
}

} // namespace

std::string UnprovenRow::checkText() const {
  // Layer 2 names no corner in its text: the run's new corner is the row's corner.
  if (isNewCorner()) return fmt::format("layer 2 {} {}", library, check);
  return fmt::format("layer 1 {} {} {} {}", library, corner, netlist, check);
}

bool UnprovenRow::isNewCorner() const { return startsWith(check, "on-grid ") || startsWith(check, "off-grid "); }

std::string defaultUnprovenPath() { return std::string(OBLEFF_SOURCE_DIR) + "/data/unproven.md"; }

std::vector<UnprovenRow> readUnproven(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail(760, "{} cannot be read: it lists the configurations obleff does not prove (char and check read it)", path);
  std::vector<UnprovenRow> rows;
  int state = 0, n = 0;
  std::string line;
  while (std::getline(in, line)) {
    ++n;
    if (state == 0) {
      if (withoutBlanks(line) == "|row|library|netlist|models|stress|corner|check|measured|") state = 1;
      continue;
    }
    if (state == 1) {
      if (withoutBlanks(line).rfind("|---|", 0) != 0)
        fail(762, "{}:{}: the table's header is not followed by its |---| line", path, n);
      state = 2;
      continue;
    }
    if (trim(line).empty() || trim(line)[0] != '|') break;
    auto c = tableCells(line);
    auto garbled = [&](const std::string& why) {
      fail(762, "{}:{}: a row that does not parse ({}): `{}`; each row is | U<n> | hd or hdll | plain or extracted | "
                "combined or binned | on or off | a corner name (ff_100C_1v95) | the check's table kind | <value> % |",
           path, n, why, trim(line));
    };
    if (c.size() != 10 || !c.front().empty() || !c.back().empty()) garbled("8 cells between pipes");
    UnprovenRow r;
    r.id = c[1];
    r.library = c[2];
    r.netlist = c[3];
    r.models = c[4];
    r.corner = c[6];
    r.check = c[7];
    r.measured = c[8];
    r.line = n;
    if (!std::regex_match(r.id, std::regex("U[0-9]+"))) garbled("row '" + r.id + "' is not U<n>");
    if (r.library != "hd" && r.library != "hdll") garbled("library '" + r.library + "'");
    if (r.netlist != "plain" && r.netlist != "extracted") garbled("netlist '" + r.netlist + "'");
    if (r.models != "combined" && r.models != "binned") garbled("models '" + r.models + "'");
    if (c[5] != "on" && c[5] != "off") garbled("stress '" + c[5] + "'");
    r.stress = c[5] == "on";
    if (!std::regex_match(r.corner, std::regex("[a-z]+_n?[0-9]+C_[0-9]+v[0-9]+"))) garbled("corner '" + r.corner + "'");
    if (!std::regex_match(r.check, std::regex("((on|off)-grid )?[a-z_:]+( [a-z ]+)?"))) garbled("check '" + r.check + "'");
    if (!std::regex_match(r.measured, std::regex("[0-9]+\\.[0-9]+ %|none for [0-9]+ of [0-9]+")))
      garbled("measured '" + r.measured + "' (a value like 28.74 %, or none for N of M)");
    for (const auto& o : rows)
      if (o.checkText() == r.checkText() && o.models == r.models && o.stress == r.stress)
        fail(763, "{}:{}: `{}` is listed twice (line {} too)", path, n, r.checkText(), o.line);
    rows.push_back(r);
  }
  if (state == 0)
    fail(761, "{} has no table with the header | row | library | netlist | models | stress | corner | check | measured |",
         path);
  return rows;
}

std::vector<const UnprovenRow*> unprovenRowsFor(const std::vector<UnprovenRow>& rows, const std::string& library,
                                                const std::string& netlist, const std::string& models, bool stress,
                                                const std::string& process, double temperature, double vdd) {
  std::vector<const UnprovenRow*> out;
  for (const auto& r : rows) {
    if (r.library != library || r.netlist != netlist || r.models != models || r.stress != stress) continue;
    ShippedCorner c = shippedCornerOf(r.corner);
    if (c.process == process && std::abs(c.temperature - temperature) < 1e-9 && std::abs(c.vdd - vdd) < 1e-9)
      out.push_back(&r);
  }
  return out;
}

void refuseUnproven(const std::vector<const UnprovenRow*>& rows, const std::string& listPath) {
  if (rows.empty()) return;
  std::string misses;
  for (const auto* r : rows) misses += fmt::format("; {} `{}` {}", r->id, r->checkText(), r->measured);
  const UnprovenRow& r = *rows.front();
  fail(764, "char: {} {} netlists at {} ({} models, stress {}) are not proven, so no Liberty is written for them: {} "
            "lists{} (against its bound; UNMET.md carries the same rows). Choose another corner, netlist or "
            "library; the rows leave when `obleff check` reports them met",
       r.library, r.netlist, r.corner, r.models, r.stress ? "on" : "off", listPath, misses);
}

std::vector<const UnprovenRow*> unprovenRowsOfDevices(const std::vector<UnprovenRow>& rows, const std::string& library,
                                                      const std::string& netlist, const std::string& models,
                                                      bool stress) {
  std::vector<const UnprovenRow*> out;
  for (const auto& r : rows)
    if (r.library == library && r.netlist == netlist && r.models == models && r.stress == stress) out.push_back(&r);
  return out;
}

std::string notProvenMark(const std::vector<const UnprovenRow*>& rows, const std::string& listPath) {
  if (rows.empty()) return "";
  std::string misses;
  for (const auto* r : rows) misses += fmt::format("{}{} `{}` {}", misses.empty() ? "" : "; ", r->id, r->checkText(), r->measured);
  const UnprovenRow& r = *rows.front();
  return fmt::format("NOT PROVEN: these devices ({} {} netlists, {} models, stress {}) miss their bounds where {} "
                     "measured them: {}",
                     r.library, r.netlist, r.models, r.stress ? "on" : "off", listPath, misses);
}

std::vector<std::string> listedBy(const std::vector<Finding>& findings, const std::vector<UnprovenRow>& rows) {
  std::vector<std::string> ids;
  for (const auto& f : findings) {
    std::string id;
    for (const auto& r : rows)
      if (r.checkText() == f.what) id = r.id;
    ids.push_back(id);
  }
  return ids;
}

std::string resultWord(const Finding& f, const std::string& row) {
  if (f.ok) return "pass";
  return row.empty() ? "fail" : "listed miss " + row;
}

std::string resultText(const Finding& f, const std::string& row) {
  if (f.ok) return row.empty() ? "pass" : "pass; listed as " + row + ": its row can leave";
  return row.empty() ? "**FAIL**" : "listed miss (" + row + ")";
}

CheckTally tally(const std::vector<Finding>& findings, const std::vector<std::string>& listed) {
  CheckTally t;
  for (size_t i = 0; i < findings.size(); ++i) {
    const Finding& f = findings[i];
    const std::string& row = listed.at(i);
    if (f.ok) {
      ++t.passed;
      if (!row.empty()) t.metNotes.push_back("listed " + row + " passes: its row can leave (" + f.what + ": " + f.value + ")");
    } else if (!row.empty()) {
      ++t.listed;
      if (std::find(t.listedRows.begin(), t.listedRows.end(), row) == t.listedRows.end()) t.listedRows.push_back(row);
    } else {
      ++t.failed;
    }
  }
  return t;
}

std::string CheckTally::line() const {
  std::string rows;
  for (const auto& r : listedRows) rows += (rows.empty() ? "" : ", ") + r;
  return fmt::format("{} passed, {} listed misses{}, {} failed", passed, listed,
                     rows.empty() ? "" : " (not proven: row" + std::string(listedRows.size() > 1 ? "s " : " ") + rows + ")",
                     failed);
}

} // namespace obleff
