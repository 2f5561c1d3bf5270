// obleff corners: the shipped corners, read from each Liberty header.
#include "cli/commands.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <nlohmann/json.hpp>
#include <iostream>

namespace obleff {

namespace {

std::string show(const std::optional<double>& v) { return v ? formatDouble(*v) : "missing"; }
std::string show(const std::optional<std::string>& v) { return v ? *v : "missing"; }

void runCorners(const std::string& kitName, const std::string& libList, const std::string& format, int jobs) {
  Kit kit = openKit(kitName);
  auto libs = selectLibraries(kit, libList);
  std::vector<std::pair<const CellLibrary*, std::string>> files;
  for (const auto* lib : libs) {
    auto fs = lib->shippedLibertyFiles();
    if (fs.empty()) fail(240, "library {}: no Liberty files in {}", lib->name, lib->libertyDir);
    for (const auto& f : fs) files.emplace_back(lib, f);
  }
  std::vector<LibertyHeader> headers(files.size());
  std::vector<std::function<void()>> tasks;
  for (size_t i = 0; i < files.size(); ++i)
    tasks.push_back([&, i] {
      LibertyFile lf = readLibertyFile(files[i].second);
      headers[i] = readLibertyHeader(lf.library, files[i].first->name, files[i].second);
    });
  runPool(std::move(tasks), jobs, "reading Liberty");

  if (format == "json") {
    nlohmann::json rows = nlohmann::json::array();
    for (const auto& h : headers) {
      nlohmann::json r;
      auto opt = [](const auto& v) { return v ? nlohmann::json(*v) : nlohmann::json(nullptr); };
      r["library"] = h.library; r["corner"] = h.corner; r["file"] = h.file;
      r["operating_conditions"] = opt(h.operatingConditions);
      r["process"] = opt(h.process); r["voltage"] = opt(h.voltage); r["temperature"] = opt(h.temperature);
      for (const auto& [k, v] : h.thresholds) r[k] = opt(v);
      r["slew_derate_from_library"] = opt(h.slewDerateFromLibrary);
      for (const auto& [k, v] : h.units) r[k] = opt(v);
      rows.push_back(r);
    }
    std::cout << rows.dump(2) << "\n";
    return;
  }
  std::vector<std::string> cols = {"library", "corner", "process", "voltage", "temperature"};
  for (const auto& n : thresholdAttributeNames()) cols.push_back(n);
  cols.push_back("slew_derate_from_library");
  for (const auto& n : unitAttributeNames()) cols.push_back(n);
  std::vector<std::vector<std::string>> rows;
  for (const auto& h : headers) {
    std::vector<std::string> r = {h.library, h.corner, show(h.process), show(h.voltage), show(h.temperature)};
    for (const auto& n : thresholdAttributeNames()) r.push_back(show(h.thresholds.at(n)));
    r.push_back(show(h.slewDerateFromLibrary));
    for (const auto& n : unitAttributeNames()) r.push_back(show(h.units.at(n)));
    rows.push_back(r);
  }
  if (format == "csv") {
    for (size_t i = 0; i < cols.size(); ++i) std::cout << (i ? "," : "") << cols[i];
    std::cout << "\n";
    for (const auto& r : rows) {
      for (size_t i = 0; i < r.size(); ++i) std::cout << (i ? "," : "") << '"' << r[i] << '"';
      std::cout << "\n";
    }
    return;
  }
  // text: one block per corner would be long; a wide table with short headings.
  std::vector<std::string> shortCols = {"lib", "corner", "proc", "V", "T",
      "in_r%", "in_f%", "out_r%", "out_f%", "slewlo_r%", "slewhi_r%", "slewlo_f%", "slewhi_f%",
      "derate", "time", "cap", "volt", "current", "leakage", "res"};
  std::vector<size_t> width(shortCols.size());
  for (size_t i = 0; i < shortCols.size(); ++i) width[i] = shortCols[i].size();
  for (const auto& r : rows)
    for (size_t i = 0; i < r.size(); ++i) width[i] = std::max(width[i], r[i].size());
  auto line = [&](const std::vector<std::string>& r) {
    std::string s;
    for (size_t i = 0; i < r.size(); ++i) s += fmt::format("{:<{}}  ", r[i], width[i]);
    std::cout << trim(s) << "\n";
  };
  line(shortCols);
  for (const auto& r : rows) line(r);
}

} // namespace

void setupCornersCommand(CLI::App& app, std::function<void()>& action) {
  auto* cmd = app.add_subcommand("corners", "list the shipped corners with thresholds, derate and units "
                                            "read from each Liberty header");
  static std::string kit = "sky130A", libs = "hd,hdll", format = "text";
  static int jobs = defaultJobs();
  cmd->add_option("--kit", kit, "process kit under $PDK_ROOT")->capture_default_str();
  cmd->add_option("--libs", libs, "libraries, comma-separated")->capture_default_str();
  cmd->add_option("--format", format, "output format")->capture_default_str()
      ->check(CLI::IsMember({"text", "csv", "json"}));
  cmd->add_option("--jobs,-j", jobs, "Liberty files read in parallel")->capture_default_str();
  cmd->callback([&action] { action = [] { runCorners(kit, libs, format, jobs); }; });
}

} // namespace obleff
