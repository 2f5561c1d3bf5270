#include "kit/extraction.hpp"
#include "kit/layout_stress.hpp"
#include "kit/twins.hpp"
#include "sim/deck_template.hpp"
#include "sim/hash.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <cmath>
#include <filesystem>
#include <map>
#include <mutex>
#include <unistd.h>

namespace obleff {

namespace fs = std::filesystem;

bool isNetlistKind(const std::string& kind) { return kind == "plain" || kind == "extracted"; }

std::string netlistTag(const std::string& kind) { return kind == "plain" ? "" : "_" + kind; }

namespace {

std::string magicVersion() {
  static const std::string v = [] {
    requireTool("magic");
    auto [rc, out] = runCommand("magic --version");
    if (rc != 0) fail(150, "Magic is not usable (`magic --version` exit {}): `--netlist extracted` needs Magic on PATH", rc);
    return trim(out);
  }();
  return v;
}

// Hash of a file's contents, read once per process (the hdll GDS is 3.6 MB).
std::string fileHash(const std::string& path) {
  static std::mutex m;
  static std::map<std::string, std::string> memo;
  std::lock_guard<std::mutex> lock(m);
  auto it = memo.find(path);
  if (it != memo.end()) return it->second;
  if (!fs::exists(path)) fail(151, "layout file {} does not exist (is the kit complete?)", path);
  return memo[path] = hashText(readFile(path));
}

} // namespace

std::vector<std::string> extractCells(const Kit& kit, const CellLibrary& lib, const std::vector<std::string>& cells,
                                      const std::string& cacheDir) {
  bool fromMag = !lib.magDir.empty();
  if (lib.gdsPath.empty())
    fail(152, "library {} has no GDS in the kit: its cells cannot be extracted (the devices' sa/sb/sd are measured on "
              "it); use --netlist plain", lib.name);
  std::string scriptPath = templatesDir() + (fromMag ? "/magic_extract_mag.tcl" : "/magic_extract_gds.tcl");
  std::string script = readFile(scriptPath);
  std::string dir = cacheDir + "/extracted/" + lib.name;
  std::vector<std::string> spice(cells.size()), layouts(cells.size());
  std::vector<size_t> todo;
  for (size_t k = 0; k < cells.size(); ++k) {
    layouts[k] = fromMag ? lib.magDir + "/" + cells[k] + ".mag" : lib.gdsPath;
    if (fromMag && !fs::exists(layouts[k]))
      fail(153, "cell {}: no Magic layout {} (check the cell name; `--netlist plain` needs none)", cells[k], layouts[k]);
    std::string key = hashText(fmt::format("{}|{}|{}|{}|{}|{}|{}|{}", cells[k], fileHash(layouts[k]),
                                           fileHash(kit.magicrc), magicVersion(), script,
                                           fromMag ? "" : fileHash(lib.netlistPath), fileHash(lib.gdsPath),
                                           kLayoutStressVersion));
    spice[k] = dir + "/" + cells[k] + "-" + key.substr(0, 16) + ".spice";
    if (!fs::exists(spice[k])) todo.push_back(k);
  }
  if (todo.empty()) return spice;

  // One Magic run for every cell not yet in the cache (the hdll GDS is read once).
  fs::create_directories(dir);
  std::string work = dir + "/work-" + std::to_string(::getpid()) + "-" + cells[todo.front()];
  fs::remove_all(work);
  fs::create_directories(work);
  std::string layoutList, cellList, outList;
  for (size_t k : todo) {
    layoutList += " " + layouts[k];
    cellList += " " + cells[k];
    outList += " " + work + "/" + cells[k] + ".spice";
  }
  Params p = {{"layout_paths", trim(layoutList)}, {"layout_path", lib.gdsPath}, {"cells", trim(cellList)},
              {"spice_paths", trim(outList)}, {"work_dir", work}, {"cdl_path", lib.netlistPath}};
  std::string tcl = work + "/extract.tcl";
  writeFileAtomic(tcl, fillTemplate(script, p, scriptPath));
  std::string log = work + "/magic.log";
  requireTool("magic");
  auto [rc, text] = runCommand(fmt::format("cd {} && magic -dnull -noconsole -rcfile {} {} < /dev/null", shellQuote(work),
                                           shellQuote(kit.magicrc), shellQuote(tcl)));
  writeFileAtomic(log, text);
  for (size_t k : todo) {
    std::string out = work + "/" + cells[k] + ".spice";
    bool wrote = fs::exists(out) && readFile(out).find(".subckt " + cells[k] + " ") != std::string::npos;
    if (rc != 0 || !wrote)
      fail(154, "cell {}: Magic extraction failed (exit {}{}); see its log {} (script {}). There is no fallback to the "
                "plain netlist: fix the layout or Magic, or use --netlist plain",
           cells[k], rc, wrote ? "" : ", no subcircuit written", log, tcl);
    // ext2spice's subcircuit with each device's sa/sb/sd measured on the GDS, written
    // atomically: a killed run leaves no half-written netlist that reads as valid.
    CellNetlist raw = readCellNetlist(out);
    Subckt s = raw.cell(cells[k]);
    applyLayoutStress(s, work + "/" + cells[k] + ".ext", lib.gdsPath);
    s = withSharedJunctionsSplit(std::move(s));
    writeFileAtomic(spice[k], fmt::format("* {} extracted by Magic {} from {}; sa/sb/sd from {} ({})\n", cells[k],
                                          magicVersion(), layouts[k], lib.gdsPath, kLayoutStressVersion) +
                                  toNgspiceSubckt(s));
  }
  fs::remove_all(work);
  return spice;
}

std::string extractCell(const Kit& kit, const CellLibrary& lib, const std::string& fullName, const std::string& cacheDir) {
  return extractCells(kit, lib, {fullName}, cacheDir).front();
}

const Subckt& cellNetlist(const Kit& kit, const CellLibrary& lib, const std::string& fullName, const std::string& kind,
                          const std::string& cacheDir) {
  const Subckt& plain = libraryNetlist(lib).cell(fullName);
  if (kind == "plain") return plain;
  if (kind != "extracted") fail(155, "netlist kind '{}' is not one of plain, extracted", kind);
  static std::mutex m;
  static std::map<std::string, CellNetlist> memo;
  std::string path = extractCell(kit, lib, fullName, cacheDir);
  std::lock_guard<std::mutex> lock(m);
  std::string key = path + (lib.devices.stress ? "" : " no stress");
  auto it = memo.find(key);
  if (it == memo.end()) {
    CellNetlist nl = readCellNetlist(path);
    it = memo.emplace(key, lib.devices.stress ? std::move(nl) : withoutStress(std::move(nl))).first;
  }
  const Subckt& s = it->second.cell(fullName);
  if (s.pins != plain.pins) {
    std::string a, b;
    for (const auto& x : s.pins) a += " " + x;
    for (const auto& x : plain.pins) b += " " + x;
    fail(156, "cell {}: the extracted pins ({}) are not the plain netlist's ({}) in order: {}", fullName, trim(a),
         trim(b), path);
  }
  // The layout must hold the netlist's devices: total width per model within 1 %.
  std::map<std::string, double> wPlain, wExt;
  for (const auto& t : plain.transistors) wPlain[t.model] += t.w * t.m;
  for (const auto& t : s.transistors) wExt[t.model] += t.w * t.m;
  for (const auto& [model, w] : wPlain)
    if (std::abs(wExt[model] - w) > 0.01 * w)
      fail(157, "cell {}: the layout's {} devices total w={} um, the plain netlist's {} um: the extraction ({}) does "
                "not match the netlist", fullName, model, formatDouble(wExt[model]), formatDouble(w), path);
  return s;
}

} // namespace obleff
