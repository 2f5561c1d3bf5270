#include "verify/reference_netlist.hpp"
#include "kit/kit.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cctype>
#include <filesystem>
#include <map>
#include <sstream>
#include <tuple>

namespace obleff {

namespace {

// The kit's schematic convention (its xschem device symbols; docs/junctions.md): each
// finger's diffusion reaches 0.29 um beyond the gate on either side. The kit's CDLs give no
// nf=, so every device is one finger a copy: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), and m=
// copies of it (ngspice multiplies the instance).
constexpr double kDiffusionReach = 0.29;   // um

struct Line {
  int number = 0;   // of its first physical line
  std::string text;
};

bool sameWord(const std::string& a, const char* b) { return toLower(a) == b; }

// The cell's logical lines, from its .SUBCKT line to its .ENDS, continuations joined.
std::vector<Line> cellLines(const std::string& text, const ReferenceCell& cell) {
  std::vector<Line> out;
  std::istringstream in(text);
  std::string raw;
  int n = 0;
  bool inside = false;
  while (std::getline(in, raw)) {
    ++n;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    std::string t = trim(raw);
    if (t.empty() || t[0] == '*' || t[0] == '$') continue;
    if (t[0] == '+') {
      if (inside && !out.empty()) out.back().text += " " + t.substr(1);
      continue;
    }
    auto tok = splitWhitespace(t);
    if (!inside) {
      if (sameWord(tok[0], ".subckt") && tok.size() > 1 && tok[1] == cell.cellName) {
        inside = true;
        out.push_back({n, t});
      }
      continue;
    }
    if (sameWord(tok[0], ".subckt"))
      fail(473, "{}:{}: .SUBCKT {} begins before {} (line {}) has its .ENDS: the CDL is garbled there",
           cell.cdlPath, n, tok.size() > 1 ? tok[1] : "?", cell.cellName, out.front().number);
    out.push_back({n, t});
    if (sameWord(tok[0], ".ends")) return out;
  }
  if (!inside)
    fail(471, "{}: no .SUBCKT {}: the cell is not in this library's CDL (check its name and library)", cell.cdlPath,
         cell.cellName);
  fail(473, "{}:{}: .SUBCKT {} has no .ENDS", cell.cdlPath, out.front().number, cell.cellName);
}

ReferenceDevice readDevice(const Line& line, const ReferenceCell& cell) {
  auto tok = splitWhitespace(line.text);
  std::vector<std::string> nodes;
  std::map<std::string, std::string> params;
  for (size_t i = 1; i < tok.size(); ++i) {
    auto eq = tok[i].find('=');
    if (eq == std::string::npos) {
      if (!params.empty())
        fail(472, "{}:{}: device {} of {}: '{}' after its parameters", cell.cdlPath, line.number, tok[0],
             cell.cellName, tok[i]);
      nodes.push_back(tok[i]);
    } else {
      params[toLower(tok[i].substr(0, eq))] = tok[i].substr(eq + 1);
    }
  }
  if (nodes.size() != 5)
    fail(472, "{}:{}: device {} of {}: {} fields before its parameters, a MOSFET has 5 (drain gate source bulk "
              "model)", cell.cdlPath, line.number, tok[0], cell.cellName, nodes.size());
  ReferenceDevice d;
  d.name = "X" + tok[0];
  d.drain = nodes[0];
  d.gate = nodes[1];
  d.source = nodes[2];
  d.bulk = nodes[3];
  // The kit's models are subcircuits named sky130_fd_pr__<device>, in lower case; its CDLs
  // write the bare device name (nfet_01v8, pfet_01v8_hvt, special_nfet_01v8).
  d.model = toLower(nodes[4]);
  if (!startsWith(d.model, "sky130_fd_pr__")) d.model = "sky130_fd_pr__" + d.model;
  if (d.model.find("nfet") == std::string::npos && d.model.find("pfet") == std::string::npos)
    fail(474, "{}:{}: device {} of {} is a {}, not a MOSFET: the reference models MOSFETs only", cell.cdlPath,
         line.number, tok[0], cell.cellName, nodes[4]);
  auto value = [&](const char* key, bool required, double absent, bool positive) {
    auto it = params.find(key);
    if (it == params.end()) {
      if (required) fail(472, "{}:{}: device {} of {} has no {}=", cell.cdlPath, line.number, tok[0], cell.cellName, key);
      return absent;
    }
    auto v = parseSpiceNumber(it->second);
    if (!v || *v < 0 || (positive && *v == 0))
      fail(472, "{}:{}: device {} of {}: {}={} is not a {} number", cell.cdlPath, line.number, tok[0], cell.cellName,
           key, it->second, positive ? "positive" : "non-negative");
    return *v;
  };
  // Microns, as the CDL writes them (0.65) or in SPICE units under scale=1u (650000u).
  d.w = value("w", true, 0, true);
  d.l = value("l", true, 0, true);
  if (d.w < 0.01 || d.w > 1000 || d.l < 0.01 || d.l > 100)
    fail(472, "{}:{}: device {} of {}: w={} l={} are not microns", cell.cdlPath, line.number, tok[0], cell.cellName,
         d.w, d.l);
  d.m = value("m", false, 1, true) * value("mult", false, 1, true);
  d.ad = value("ad", false, 0, false);
  d.as = value("as", false, 0, false);
  d.pd = value("pd", false, 0, false);
  d.ps = value("ps", false, 0, false);
  if (d.ad == 0 && d.as == 0 && d.pd == 0 && d.ps == 0) {
    d.ad = d.as = kDiffusionReach * d.w;
    d.pd = d.ps = 2 * (d.w + kDiffusionReach);
  }
  for (auto [side, area, perim] : {std::make_tuple("source", d.as, d.ps), std::make_tuple("drain", d.ad, d.pd)})
    if (area == 0 && perim == 0)
      fail(476, "{}:{}: device {} of {}: its {} junction has neither area nor perimeter, where BSIM4 would take a "
                "fixed 1e-14 A at any size", cell.cdlPath, line.number, tok[0], cell.cellName, side);
  if (cell.stress) {
    d.sa = value("sa", false, 0, false);
    d.sb = value("sb", false, 0, false);
    d.sd = value("sd", false, 0, false);
  }
  return d;
}

} // namespace

ReferenceCell referenceCellOf(const CellLibrary& lib, const std::string& cellName) {
  return {lib.netlistPath, cellName, lib.devices.stress};
}

ReferenceCircuit readReferenceCircuit(const ReferenceCell& cell) {
  std::error_code ec;
  if (!std::filesystem::is_regular_file(cell.cdlPath, ec))
    fail(470, "{}: no such CDL file (the reference reads each cell's transistors from the kit's CDL; check $PDK_ROOT "
              "and the library)", cell.cdlPath);
  std::string text;
  try {
    text = readFile(cell.cdlPath);
  } catch (const Error& e) {
    fail(470, "{}: the CDL cannot be read: {}", cell.cdlPath, e.what());
  }
  auto lines = cellLines(text, cell);
  ReferenceCircuit c;
  c.name = cell.cellName;
  c.cdlPath = cell.cdlPath;
  c.line = lines.front().number;
  auto head = splitWhitespace(lines.front().text);
  for (size_t i = 2; i < head.size() && head[i].find('=') == std::string::npos; ++i) c.pins.push_back(head[i]);
  for (size_t k = 1; k + 1 < lines.size(); ++k) {
    const Line& line = lines[k];
    if (line.text[0] == '.') continue;   // .PARAM, .GLOBAL: no element
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(line.text[0])));
    if (kind != 'M')
      fail(474, "{}:{}: element {} of {} is not a MOSFET (M...): the reference models MOSFETs only", cell.cdlPath,
           line.number, splitWhitespace(line.text)[0], cell.cellName);
    c.devices.push_back(readDevice(line, cell));
  }
  if (c.devices.empty())
    fail(475, "{}:{}: .SUBCKT {} has no devices", cell.cdlPath, c.line, cell.cellName);
  return c;
}

std::string referenceSubckt(const ReferenceCircuit& c) {
  auto num = [](double v) { return formatDouble(v, 10); };
  std::string out = ".subckt " + c.name;
  for (const auto& p : c.pins) out += " " + p;
  out += "\n";
  for (const auto& d : c.devices) {
    out += fmt::format("{} {} {} {} {} {} w={} l={} m={} ad={} as={} pd={} ps={}", d.name, d.drain, d.gate, d.source,
                       d.bulk, d.model, num(d.w), num(d.l), num(d.m), num(d.ad), num(d.as), num(d.pd), num(d.ps));
    // BSIM4 turns its length-of-diffusion stress on only with sa and sb both > 0; sd is read
    // with nf > 1 alone, which no CDL device has, and written wherever the CDL gives it, as
    // the kit's own device lines carry it.
    if (d.sa > 0 && d.sb > 0) out += fmt::format(" sa={} sb={}", num(d.sa), num(d.sb));
    if (d.sd > 0) out += " sd=" + num(d.sd);
    out += "\n";
  }
  out += ".ends " + c.name + "\n";
  return out;
}

} // namespace obleff
