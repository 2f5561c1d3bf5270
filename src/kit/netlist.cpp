#include "kit/netlist.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <sstream>
#include <tuple>

namespace obleff {

bool Transistor::isPfet() const { return model.find("pfet") != std::string::npos; }

const Subckt& CellNetlist::cell(const std::string& n) const {
  auto it = subckts.find(n);
  if (it == subckts.end())
    fail(140, "cell {} not found in netlist {} (check the cell name and library)", n, path);
  return it->second;
}

PinDirection powerPinKind(const std::string& p) {
  if (p == "VPWR" || p == "VPB") return PinDirection::Supply;
  if (p == "VGND" || p == "VNB") return PinDirection::Ground;
  return PinDirection::Unknown;
}

namespace {

std::string fullModelName(const std::string& m) {
  std::string low = toLower(m);
  if (startsWith(low, "sky130_fd_pr__")) return low;
  return "sky130_fd_pr__" + low;
}

// Joins '+' continuations; keeps line numbers of the first physical line.
std::vector<std::pair<int, std::string>> logicalLines(const std::string& text) {
  std::vector<std::pair<int, std::string>> out;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+') {
      if (!out.empty()) out.back().second += " " + line.substr(1);
      continue;
    }
    out.emplace_back(n, line);
  }
  return out;
}

} // namespace

CellNetlist parseCellNetlist(const std::string& text, const std::string& path) {
  CellNetlist nl;
  nl.path = path;
  Subckt* cur = nullptr;
  for (auto& [lineNo, raw] : logicalLines(text)) {
    std::string line = trim(raw);
    if (line.empty()) continue;
    if (startsWith(line, "*.PININFO") || startsWith(line, "*.pininfo")) {
      if (!cur) continue;
      for (const auto& tok : splitWhitespace(line.substr(9))) {
        auto c = tok.rfind(':');
        if (c == std::string::npos) continue;
        char d = tok[c + 1];
        cur->pinInfo[tok.substr(0, c)] = d == 'I' ? PinDirection::Input
                                         : d == 'O' ? PinDirection::Output
                                         : d == 'B' ? PinDirection::Inout : PinDirection::Unknown;
      }
      continue;
    }
    if (line[0] == '*' || line[0] == '$') continue;
    auto tok = splitWhitespace(line);
    std::string head = toLower(tok[0]);
    if (head == ".subckt") {
      if (cur) fail(141, "{}:{}: .subckt {} inside .subckt {}", path, lineNo, tok.size() > 1 ? tok[1] : "?", cur->name);
      if (tok.size() < 2) fail(141, "{}:{}: .subckt without a name", path, lineNo);
      Subckt s;
      s.name = tok[1];
      s.sourcePath = path;
      s.sourceLine = lineNo;
      for (size_t i = 2; i < tok.size(); ++i) {
        if (tok[i].find('=') != std::string::npos) break;  // subckt parameters
        s.pins.push_back(tok[i]);
      }
      cur = &nl.subckts[s.name];
      *cur = std::move(s);
      continue;
    }
    if (head == ".ends") {
      if (!cur) fail(142, "{}:{}: .ends without .subckt", path, lineNo);
      cur = nullptr;
      continue;
    }
    if (head[0] == '.') continue;  // .include, .global, .option ... outside cells
    if (!cur) continue;            // stray element outside a subckt: not a cell's
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(head[0])));
    if (kind == 'C' && tok.size() == 4) {
      // Magic's ext2spice: "C12 Y VPWR 0.3171f" (a 0 is a coupling below its threshold).
      auto v = parseSpiceNumber(tok[3]);
      if (!v || *v < 0) fail(149, "{}:{}: capacitor {} of {}: bad value {}", path, lineNo, tok[0], cur->name, tok[3]);
      if (*v > 0) cur->capacitors.push_back({tok[0], tok[1], tok[2], *v});
      continue;
    }
    if (kind != 'M' && kind != 'X') {
      // Resistors, diodes and hierarchical instances are kept out of the model; a cell that
      // has them is refused where it is used (see toNgspiceSubckt's callers via transistors).
      cur->pinInfo["__unsupported__" + tok[0]] = PinDirection::Unknown;
      continue;
    }
    // Positional: name d g s b model; then key=value parameters.
    std::vector<std::string> pos;
    std::map<std::string, std::string> params;
    for (size_t i = 1; i < tok.size(); ++i) {
      auto eq = tok[i].find('=');
      if (eq == std::string::npos) pos.push_back(tok[i]);
      else params[toLower(tok[i].substr(0, eq))] = tok[i].substr(eq + 1);
    }
    if (pos.size() != 5) {
      cur->pinInfo["__unsupported__" + tok[0]] = PinDirection::Unknown;
      continue;
    }
    std::string model = fullModelName(pos[4]);
    if (model.find("fet") == std::string::npos) {
      cur->pinInfo["__unsupported__" + tok[0]] = PinDirection::Unknown;
      continue;
    }
    Transistor t;
    t.name = tok[0];
    t.drain = pos[0]; t.gate = pos[1]; t.source = pos[2]; t.bulk = pos[3];
    t.model = model;
    auto num = [&](const char* key, bool required) -> double {
      auto it = params.find(key);
      if (it == params.end()) {
        if (required) fail(143, "{}:{}: device {} of {} has no {}=", path, lineNo, t.name, cur->name, key);
        return 1.0;
      }
      auto v = parseSpiceNumber(it->second);
      if (!v || *v <= 0) fail(144, "{}:{}: device {} of {}: bad {}={}", path, lineNo, t.name, cur->name, key, it->second);
      return *v;
    };
    // hd writes w=650000u (= 0.65 under scale=1u); CDL writes w=0.65: both are microns.
    t.w = num("w", true);
    t.l = num("l", true);
    t.m = num("m", false) * num("mult", false);
    auto geometry = [&](const char* key) {
      auto it = params.find(key);
      if (it == params.end()) return 0.0;
      auto v = parseSpiceNumber(it->second);   // 0 is a junction shared away: allowed
      if (!v || *v < 0) fail(144, "{}:{}: device {} of {}: bad {}={}", path, lineNo, t.name, cur->name, key, it->second);
      return *v;
    };
    t.ad = geometry("ad"); t.as = geometry("as"); t.pd = geometry("pd"); t.ps = geometry("ps");
    t.sa = geometry("sa"); t.sb = geometry("sb"); t.sd = geometry("sd");
    if (t.w < 0.01 || t.w > 1000 || t.l < 0.01 || t.l > 100)
      fail(145, "{}:{}: device {} of {}: w={} l={} are not microns", path, lineNo, t.name, cur->name, t.w, t.l);
    cur->transistors.push_back(t);
  }
  if (cur) fail(146, "{}: .subckt {} has no .ends", path, cur->name);
  return nl;
}

CellNetlist readCellNetlist(const std::string& path) {
  return parseCellNetlist(readFile(path), path);
}

std::string toNgspiceSubckt(const Subckt& s) {
  for (const auto& [k, v] : s.pinInfo)
    if (startsWith(k, "__unsupported__"))
      fail(147, "cell {} ({}:{}) has element {} that obleff does not model (only MOSFETs)",
           s.name, s.sourcePath, s.sourceLine, k.substr(15));
  if (s.transistors.empty())
    fail(148, "cell {} ({}:{}) has no transistors", s.name, s.sourcePath, s.sourceLine);
  for (const auto& t : s.transistors)
    for (auto [side, area, perim] : {std::tuple{"source", t.as, t.ps}, std::tuple{"drain", t.ad, t.pd}})
      if (area <= 0 && perim <= 0)
        fail(158, "cell {} ({}:{}): device {} has a {} junction without area or perimeter: BSIM4 would give it a fixed "
                  "1e-14 A at any size and temperature (read plain netlists through libraryNetlist, which gives "
                  "every device the kit's schematic junctions; extracted ones through cellNetlist)",
             s.name, s.sourcePath, s.sourceLine, t.name, side);
  std::string out = ".subckt " + s.name;
  for (const auto& p : s.pins) out += " " + p;
  out += "\n";
  for (const auto& t : s.transistors) {
    // "X" + original name keeps device names unique and traceable to the kit netlist.
    std::string name = t.name;
    if (!name.empty() && (name[0] == 'X' || name[0] == 'x')) name = name.substr(1);
    out += fmt::format("X{} {} {} {} {} {} w={} l={}", name, t.drain, t.gate, t.source, t.bulk,
                       t.model, formatDouble(t.w), formatDouble(t.l));
    if (t.m != 1) out += " m=" + formatDouble(t.m);
    // Junction areas and perimeters are microns too (scale=1u squares areas).
    out += fmt::format(" ad={} as={} pd={} ps={}", formatDouble(t.ad), formatDouble(t.as), formatDouble(t.pd),
                       formatDouble(t.ps));
    // BSIM4 reads sa/sb only both > 0 (else the stress term is off); sd only with nf > 1.
    if (t.sa > 0 && t.sb > 0) out += fmt::format(" sa={} sb={}", formatDouble(t.sa), formatDouble(t.sb));
    if (t.sd > 0) out += " sd=" + formatDouble(t.sd);
    out += "\n";
  }
  for (const auto& c : s.capacitors) out += fmt::format("{} {} {} {}\n", c.name, c.a, c.b, formatDouble(c.farads));
  out += ".ends " + s.name + "\n";
  return out;
}

Subckt withSchematicJunctions(Subckt s) {
  const double x = kSchematicDiffusionExtension;
  for (auto& t : s.transistors)
    if (t.ad == 0 && t.as == 0 && t.pd == 0 && t.ps == 0) {
      // One finger a device (the kit's CDLs give none a nf=): int((nf+1)/2) = int((nf+2)/2) = 1.
      t.ad = t.as = t.w * x;
      t.pd = t.ps = 2 * (t.w + x);
    }
  return s;
}

CellNetlist withSchematicJunctions(CellNetlist nl) {
  for (auto& [name, s] : nl.subckts) s = withSchematicJunctions(std::move(s));
  return nl;
}

Subckt withSharedJunctionsSplit(Subckt s) {
  struct Junction {
    double* area;
    double* perim;
    double width;
  };
  // One diffusion node: the net, the polarity (an n diffusion and a p diffusion on one net are
  // two junctions) and the bulk.
  std::map<std::tuple<std::string, bool, std::string>, std::vector<Junction>> nodes;
  for (auto& t : s.transistors) {
    nodes[{t.source, t.isPfet(), t.bulk}].push_back({&t.as, &t.ps, t.w * t.m});
    nodes[{t.drain, t.isPfet(), t.bulk}].push_back({&t.ad, &t.pd, t.w * t.m});
  }
  for (auto& [node, junctions] : nodes) {
    bool bare = false;
    double area = 0, perim = 0, width = 0;
    for (const auto& j : junctions) {
      bare = bare || (*j.area <= 0 && *j.perim <= 0);
      area += *j.area;
      perim += *j.perim;
      width += j.width;
    }
    if (!bare) continue;
    if (area <= 0 && perim <= 0)
      fail(159, "cell {} ({}): node {} ({} diffusion, bulk {}) has no junction area or perimeter on any of its {} "
                "devices: the extraction lost its diffusion; extract again (Magic's .ext of the cell shows the node)",
           s.name, s.sourcePath, std::get<0>(node), std::get<1>(node) ? "p" : "n", std::get<2>(node), junctions.size());
    for (auto& j : junctions) {
      *j.area = area * j.width / width;
      *j.perim = perim * j.width / width;
    }
  }
  return s;
}

Subckt withoutStress(Subckt s) {
  for (auto& t : s.transistors) t.sa = t.sb = t.sd = 0;
  return s;
}

CellNetlist withoutStress(CellNetlist nl) {
  for (auto& [name, s] : nl.subckts) s = withoutStress(std::move(s));
  return nl;
}

} // namespace obleff
