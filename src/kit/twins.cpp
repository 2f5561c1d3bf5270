#include "kit/twins.hpp"
#include "kit/function.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cctype>
#include <cmath>
#include <mutex>
#include <sstream>

namespace obleff {

std::vector<std::string> readCellList(const std::string& path) {
  std::istringstream in(readFile(path));
  std::vector<std::string> out;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    for (const auto& tok : splitWhitespace(line)) {
      for (char c : tok)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
          fail(230, "{}:{}: '{}' is not a cell name (letters, digits and _ only)", path, n, tok);
      out.push_back(tok);
    }
  }
  if (out.empty()) fail(231, "{}: no cell names in the list", path);
  return out;
}

const CellNetlist& libraryNetlist(const CellLibrary& lib) {
  static std::mutex m;
  static std::map<std::string, CellNetlist> memo;
  std::lock_guard<std::mutex> lock(m);
  std::string key = lib.netlistPath + (lib.devices.stress ? "" : " no stress");
  auto it = memo.find(key);
  if (it == memo.end()) {
    // The kit's CDLs carry no junction geometry: every device takes the schematic convention.
    CellNetlist nl = withSchematicJunctions(readCellNetlist(lib.netlistPath));
    it = memo.emplace(key, lib.devices.stress ? std::move(nl) : withoutStress(std::move(nl))).first;
  }
  return it->second;
}

namespace {

// "nor2_4" -> ("nor2", 4); "conb_1" -> ("conb", 1); no drive suffix -> (name, -1)
std::pair<std::string, int> splitDrive(const std::string& shortName) {
  auto u = shortName.rfind('_');
  if (u == std::string::npos || u + 1 >= shortName.size()) return {shortName, -1};
  std::string d = shortName.substr(u + 1);
  for (char c : d)
    if (!std::isdigit(static_cast<unsigned char>(c))) return {shortName, -1};
  return {shortName.substr(0, u), std::stoi(d)};
}

std::string signalPins(const Subckt& s) {
  std::string p;
  for (const auto& pin : s.pins)
    if (powerPinKind(pin) == PinDirection::Unknown) p += pin + " ";
  return p;
}

} // namespace

std::vector<TwinEntry> findTwins(const std::vector<const CellLibrary*>& libs,
                                 const std::vector<std::string>& cells) {
  std::vector<TwinEntry> out;
  for (const auto& req : cells) {
    TwinEntry e;
    e.requested = req;
    const Subckt* reference = nullptr;
    std::string refLib;
    for (const auto* lib : libs) {
      const CellNetlist& nl = libraryNetlist(*lib);
      std::string full = lib->fullCellName(req);
      if (nl.has(full)) {
        e.cellByLib[lib->name] = full;
        if (!reference) { reference = &nl.cell(full); refLib = lib->name; }
      }
    }
    if (!reference) {
      std::string libsList;
      for (const auto* l : libs) libsList += (libsList.empty() ? "" : ",") + l->name;
      fail(232, "cell '{}' is in none of the libraries {} (check its spelling)", req, libsList);
    }
    CellFunction refFn = recogniseFunction(*reference);
    std::string refPins = signalPins(*reference);
    auto [base, drive] = splitDrive(req);
    for (const auto* lib : libs) {
      if (e.cellByLib.count(lib->name)) continue;
      // Same function and pins, nearest drive strength.
      const CellNetlist& nl = libraryNetlist(*lib);
      std::string best;
      int bestDist = 1 << 30;
      for (const auto& [name, sub] : nl.subckts) {
        if (!startsWith(name, lib->cellPrefix)) continue;
        auto [b, d] = splitDrive(name.substr(lib->cellPrefix.size()));
        if (signalPins(sub) != refPins) continue;
        CellFunction fn;
        try { fn = recogniseFunction(sub); } catch (const Error&) { continue; }
        if (fn.signature() != refFn.signature() || fn.inputs != refFn.inputs) continue;
        int dist = (b == base ? 0 : 1000) + std::abs(d - drive);
        if (dist < bestDist) { bestDist = dist; best = name; }
      }
      if (best.empty())
        fail(233, "cell '{}' ({} in {}) has no twin in library {}: no cell with function {} and pins {}",
             req, reference->name, refLib, lib->name, refFn.libertyFunction(), trim(refPins));
      e.cellByLib[lib->name] = best;
      e.noteByLib[lib->name] = fmt::format("substituted: {} lacks {}; {} has the same function {}",
                                           lib->name, lib->fullCellName(req), best, refFn.libertyFunction());
    }
    out.push_back(std::move(e));
  }
  return out;
}

} // namespace obleff
