#include "verify/layer1.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>

namespace obleff {

const char* const kLayer1CsvHeader = "library,corner,netlist,models,stress,kind,median,worst,bound,result";

namespace {

bool isDrive(const std::string& kind) { return startsWith(kind, "drive_"); }

// The index of x in v, appended when first seen: keys kept in the order they come.
template <typename T>
size_t seen(std::vector<T>& v, const T& x) {
  auto it = std::find(v.begin(), v.end(), x);
  if (it != v.end()) return it - v.begin();
  v.push_back(x);
  return v.size() - 1;
}

std::string showValue(const std::string& kind, double v) {
  return isDrive(kind) ? fmt::format("{:.3f}", v) : fmt::format("{:.2f} %", 100 * v);
}

} // namespace

void writeLayer1Csv(const std::string& path, const std::vector<Layer1Row>& rows) {
  std::string csv = std::string(kLayer1CsvHeader) + "\n";
  for (const auto& r : rows)
    csv += fmt::format("{},{},{},{},{},{},{:.6g},{:.6g},{},{}\n", r.library, r.corner, r.netlist, r.models, r.stress,
                       r.kind, r.median, r.worst, r.bound ? fmt::format("{:.6g}", *r.bound) : "", r.result);
  writeFileAtomic(path, csv);
}

std::vector<Layer1Row> readLayer1Csv(const std::string& path) {
  std::vector<Layer1Row> rows;
  for (const auto& f : readCsv(path)) {
    for (const auto& name : split(kLayer1CsvHeader, ','))
      if (!f.count(name)) fail(742, "{}: a row without its {} column: it is not a layer1.csv of `obleff check`", path, name);
    auto number = [&](const char* name) {
      const std::string& s = f.at(name);
      size_t used = 0;
      double v = 0;
      try {
        v = std::stod(s, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != s.size()) fail(743, "{}: {} '{}' is not a number", path, name, s);
      return v;
    };
    Layer1Row r{f.at("library"), f.at("corner"), f.at("netlist"), f.at("models"), f.at("stress"), f.at("kind"),
                number("median"), number("worst"), std::nullopt, f.at("result")};
    if (!f.at("bound").empty()) r.bound = number("bound");
    rows.push_back(r);
  }
  return rows;
}

std::vector<Layer1Row> readLayer1Csvs(const std::vector<std::string>& paths) {
  std::vector<Layer1Row> rows;
  for (const auto& p : paths) {
    auto r = readLayer1Csv(p);
    rows.insert(rows.end(), r.begin(), r.end());
  }
  return rows;
}

std::vector<DriveOffset> driveOffsets(const std::vector<ErrorSample>& drives) {
  std::vector<DriveOffset> out;
  for (const char* edge : {"pull_up", "pull_down"}) {
    std::vector<double> r;
    for (const auto& d : drives)
      if (d.kind == edge) r.push_back(d.table / d.reference);
    if (r.empty()) continue;
    std::sort(r.begin(), r.end());
    DriveOffset o;
    o.edge = edge;
    o.arcs = r.size();
    o.median = r.size() % 2 ? r[r.size() / 2] : 0.5 * (r[r.size() / 2 - 1] + r[r.size() / 2]);
    o.low = r.front();
    o.high = r.back();
    o.farthest = std::abs(std::log(o.low)) > std::abs(std::log(o.high)) ? o.low : o.high;
    out.push_back(o);
  }
  return out;
}

std::string layer1ModelsMarkdown(const std::vector<Layer1Row>& rows) {
  // The device choices (columns), the library and netlist groups (sections), and in each
  // group its (corner, kind) rows, each in the order first seen.
  using Key = std::pair<std::string, std::string>;
  std::vector<Key> devices, groups;
  std::vector<std::vector<Key>> lines;
  for (const auto& r : rows) {
    seen(devices, Key{r.models, r.stress});
    size_t g = seen(groups, Key{r.library, r.netlist});
    lines.resize(groups.size());
    seen(lines[g], Key{r.corner, r.kind});
  }
  auto find = [&](const Key& group, const Key& line, const Key& device) -> const Layer1Row* {
    for (const auto& r : rows)
      if (Key{r.library, r.netlist} == group && Key{r.corner, r.kind} == line && Key{r.models, r.stress} == device)
        return &r;
    return nullptr;
  };
  std::string columns, rule;
  for (const auto& [models, stress] : devices) {
    columns += " " + models + ", " + (stress == "on" ? "stress" : "no stress") + " |";
    rule += "---|";
  }
  auto cell = [&](const Layer1Row* r) {
    if (!r) return std::string(" - |");
    bool passed = r->result == "pass" || r->result == "reported";
    return " " + showValue(r->kind, r->median) + " (" + showValue(r->kind, r->worst) + ")" +
           (passed ? "" : " " + r->result) + " |";
  };
  std::string md =
      "# Layer 1 by device choice\n\nWritten by `scripts/layer1_models.sh` from `obleff check --layers 1` run once per "
      "device choice (the kit's model set, combined or binned; layout stress parameters sa/sb/sd kept or dropped). Each "
      "table kind: the median error of our tables against the shipped ones at the shipped index points, raw (the worst "
      "in brackets; a result other than pass after them), and the bound layer 1 judges the median by (`-`: reported). "
      "Drive offset: the median over arcs of our drive against the shipped tables' (the slope of delay against load, "
      "ours / shipped; the arc farthest from 1 in brackets): the shipped tables were made with device models the kit "
      "does not ship, so this is a model-generation offset, reported and divided out of nothing.\n";
  for (size_t g = 0; g < groups.size(); ++g) {
    md += fmt::format("\n## {}, {} netlists\n\n| corner | kind | bound |{}\n|---|---|---|{}\n", groups[g].first,
                      groups[g].second, columns, rule);
    std::string drive;
    for (const auto& line : lines[g]) {
      std::string row = "| " + line.first + " | ";
      const Layer1Row* first = nullptr;   // the bound is the shipped tables', the same in every column
      for (const auto& d : devices)
        if (!first) first = find(groups[g], line, d);
      if (isDrive(line.second)) {
        row += (line.second == "drive_pull_up" ? "pull-up" : line.second == "drive_pull_down" ? "pull-down" : line.second) +
               " |";
      } else {
        row += line.second + " | " + (first->bound ? fmt::format("{:.2f} %", 100 * *first->bound) : "-") + " |";
      }
      for (const auto& d : devices) row += cell(find(groups[g], line, d));
      (isDrive(line.second) ? drive : md) += row + "\n";
    }
    if (!drive.empty())
      md += fmt::format("\nDrive offset, ours / shipped:\n\n| corner | edge |{}\n|---|---|{}\n", columns, rule) + drive;
  }
  return md;
}

} // namespace obleff
