#include "kit/layout_stress.hpp"
#include "kit/gds.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <functional>
#include <limits>
#include <map>
#include <sstream>

namespace obleff {

bool LayoutGate::contains(double px, double py) const {
  for (const auto& r : area)
    if (px >= r.x0 && px <= r.x1 && py >= r.y0 && py <= r.y1) return true;
  return false;
}

namespace {

// sky130's drawing layers (GDS layer/datatype).
constexpr int kDiff = 65, kPoly = 66, kDrawing = 20;

using Coord = int64_t;   // database units: the rasterisation is exact on the layout grid

struct GridPolygon {
  std::vector<std::pair<Coord, Coord>> v;
};

std::vector<GridPolygon> gridPolygons(const GdsLibrary& lib, const GdsStructure& s, int layer, const char* what) {
  auto bad = s.unsupported.find({layer, kDrawing});
  if (bad != s.unsupported.end())
    fail(177, "cell {}: a {} path at byte offset {} of {} is not Manhattan with flush or half-width ends: obleff "
              "measures sa/sb/sd on Manhattan shapes only (use --netlist plain for this cell)",
         s.name, what, bad->second.front(), lib.path);
  std::vector<GridPolygon> out;
  for (const auto& p : s.polygons(layer, kDrawing)) {
    GridPolygon g;
    for (const auto& q : p.points)
      g.v.emplace_back(std::llround(q.x / lib.dbuMicrons), std::llround(q.y / lib.dbuMicrons));
    for (size_t i = 0; i < g.v.size(); ++i) {
      const auto& a = g.v[i];
      const auto& b = g.v[(i + 1) % g.v.size()];
      if (a.first != b.first && a.second != b.second)
        fail(177, "cell {}: the {} polygon at byte offset {} of {} has a diagonal edge: obleff measures sa/sb/sd on "
                  "Manhattan shapes only (use --netlist plain for this cell)", s.name, what, p.offset, lib.path);
    }
    out.push_back(std::move(g));
  }
  return out;
}

// Even-odd rule at (px, py) given in doubled coordinates, never on an edge: the caller
// asks only at the centres of the compressed grid's cells.
bool inside(const GridPolygon& p, Coord px2, Coord py2) {
  bool in = false;
  for (size_t i = 0; i < p.v.size(); ++i) {
    const auto& a = p.v[i];
    const auto& b = p.v[(i + 1) % p.v.size()];
    if (a.first != b.first) continue;   // horizontal edges do not cross a horizontal ray
    Coord lo = 2 * std::min(a.second, b.second), hi = 2 * std::max(a.second, b.second);
    if (2 * a.first > px2 && py2 > lo && py2 < hi) in = !in;
  }
  return in;
}

// One line of a gate across its channel: a slice of constant length and distances.
struct Slice {
  Coord h = 0, len = 0, sa = 0, sb = 0;
};

// diff and poly on the compressed grid: every vertex coordinate is a grid line, so each
// cell of the grid lies wholly inside or outside each polygon.
struct Raster {
  std::vector<Coord> xs, ys;
  int nx = 0, ny = 0;
  std::vector<char> inDiff, isGate;   // by cell, j * nx + i

  Raster(const std::vector<GridPolygon>& diff, const std::vector<GridPolygon>& poly) {
    for (const auto* set : {&diff, &poly})
      for (const auto& p : *set)
        for (const auto& [x, y] : p.v) {
          xs.push_back(x);
          ys.push_back(y);
        }
    for (auto* v : {&xs, &ys}) {
      std::sort(v->begin(), v->end());
      v->erase(std::unique(v->begin(), v->end()), v->end());
    }
    nx = std::max(0, static_cast<int>(xs.size()) - 1);
    ny = std::max(0, static_cast<int>(ys.size()) - 1);
    inDiff.assign(size_t(nx) * ny, 0);
    isGate.assign(size_t(nx) * ny, 0);
    auto any = [](const std::vector<GridPolygon>& set, Coord px2, Coord py2) {
      for (const auto& p : set)
        if (inside(p, px2, py2)) return true;
      return false;
    };
    for (int j = 0; j < ny; ++j)
      for (int i = 0; i < nx; ++i) {
        Coord px2 = xs[i] + xs[i + 1], py2 = ys[j] + ys[j + 1];
        inDiff[j * nx + i] = any(diff, px2, py2);
        isGate[j * nx + i] = inDiff[j * nx + i] && any(poly, px2, py2);
      }
  }
  bool sourceDrain(int i, int j) const {
    return i >= 0 && i < nx && j >= 0 && j < ny && inDiff[j * nx + i] && !isGate[j * nx + i];
  }
};

// The connected gate region (4-neighbours) holding cell `start`, marking it seen.
std::vector<int> gateRegion(const Raster& r, int start, std::vector<char>& seen) {
  std::vector<int> cells{start};
  seen[start] = 1;
  for (size_t k = 0; k < cells.size(); ++k) {
    int i = cells[k] % r.nx, j = cells[k] / r.nx;
    const int nb[4][2] = {{i - 1, j}, {i + 1, j}, {i, j - 1}, {i, j + 1}};
    for (const auto& n : nb) {
      if (n[0] < 0 || n[0] >= r.nx || n[1] < 0 || n[1] >= r.ny) continue;
      int c = n[1] * r.nx + n[0];
      if (r.isGate[c] && !seen[c]) {
        seen[c] = 1;
        cells.push_back(c);
      }
    }
  }
  return cells;
}

// w, l, sa, sb and sd of one gate region.
LayoutGate measure(const Raster& r, const std::vector<int>& cells, const GdsLibrary& lib, const std::string& cell) {
  const int nx = r.nx;
  auto um = [&lib](Coord v) { return lib.microns(v); };
  LayoutGate g;
  g.x = 0.5 * um(r.xs[cells[0] % nx] + r.xs[cells[0] % nx + 1]);
  g.y = 0.5 * um(r.ys[cells[0] / nx] + r.ys[cells[0] / nx + 1]);
  auto notStraight = [&](const char* why) {
    fail(178, "cell {}: the gate at ({}, {}) um in {} {}: not one straight channel, so its sa/sb are undefined (use "
              "--netlist plain for this cell)", cell, formatDouble(g.x), formatDouble(g.y), lib.path, why);
  };
  // The channel runs across the edges where the gate meets un-gated diffusion.
  Coord bordersX = 0, bordersY = 0;
  for (int c : cells) {
    int i = c % nx, j = c / nx;
    bordersX += (r.sourceDrain(i - 1, j) + r.sourceDrain(i + 1, j)) * (r.ys[j + 1] - r.ys[j]);
    bordersY += (r.sourceDrain(i, j - 1) + r.sourceDrain(i, j + 1)) * (r.xs[i + 1] - r.xs[i]);
  }
  if (bordersX > 0 && bordersY > 0) notStraight("borders source/drain diffusion both across x and across y");
  if (bordersX == 0 && bordersY == 0) notStraight("borders no source/drain diffusion");
  const bool alongX = g.channelAlongX = bordersX > 0;
  // Along the channel (a) and across it (b), whichever way the gate lies.
  const auto& ua = alongX ? r.xs : r.ys;
  const auto& ub = alongX ? r.ys : r.xs;
  const int na = alongX ? r.nx : r.ny;
  auto at = [&](int a, int b) { return alongX ? b * nx + a : a * nx + b; };
  std::map<int, std::pair<int, int>> runs;   // across index -> first, last along index
  std::map<int, int> counts;
  for (int c : cells) {
    int a = alongX ? c % nx : c / nx, b = alongX ? c / nx : c % nx;
    auto it = runs.emplace(b, std::make_pair(a, a)).first;
    it->second = {std::min(it->second.first, a), std::max(it->second.second, a)};
    ++counts[b];
  }
  std::vector<Slice> slices;
  Coord nearest = std::numeric_limits<Coord>::max();
  for (const auto& [b, run] : runs) {
    auto [a0, a1] = run;
    if (counts[b] != a1 - a0 + 1) notStraight("is split along its channel");
    Slice sl;
    sl.h = ub[b + 1] - ub[b];
    sl.len = ua[a1 + 1] - ua[a0];
    // Out to the diffusion's edge on each side, crossing the diffusion's other gates.
    int k = a0 - 1;
    for (; k >= 0 && r.inDiff[at(k, b)]; --k)
      if (r.isGate[at(k, b)]) nearest = std::min(nearest, ua[a0] - ua[k + 1]);
    sl.sa = ua[a0] - ua[k + 1];
    k = a1 + 1;
    for (; k < na && r.inDiff[at(k, b)]; ++k)
      if (r.isGate[at(k, b)]) nearest = std::min(nearest, ua[k] - ua[a1 + 1]);
    sl.sb = ua[k] - ua[a1 + 1];
    slices.push_back(sl);
    LayoutRect rect{um(ua[a0]), um(ub[b]), um(ua[a1 + 1]), um(ub[b + 1])};
    if (!alongX) rect = {rect.y0, rect.x0, rect.y1, rect.x1};
    g.area.push_back(rect);
  }
  Coord w = 0, lw = 0;
  for (const auto& sl : slices) {
    w += sl.h;
    lw += sl.h * sl.len;
  }
  g.w = um(w);
  g.l = lw % w == 0 ? um(lw / w) : double(lw) / double(w) * lib.dbuMicrons;
  // BSIM4 manual, stress effect model, LOD for irregular shape:
  // 1/(SAeff + L/2) = sum_i (w_i/W) / (sa_i + L/2), likewise SBeff.
  auto effective = [&](Coord Slice::*side) {
    bool straight = true;
    for (const auto& sl : slices) straight = straight && sl.*side == slices.front().*side;
    if (straight) return um(slices.front().*side);
    double inv = 0;
    for (const auto& sl : slices) inv += double(sl.h) / double(w) / (um(sl.*side) + 0.5 * g.l);
    // To 1e-6 um: what the netlist prints (7 digits) reads back as the same number.
    return std::round((1.0 / inv - 0.5 * g.l) * 1e6) / 1e6;
  };
  g.sa = effective(&Slice::sa);
  g.sb = effective(&Slice::sb);
  g.sd = nearest == std::numeric_limits<Coord>::max() ? 0.0 : um(nearest);
  return g;
}

} // namespace

std::vector<LayoutGate> layoutGates(const std::string& gdsPath, const std::string& cell) {
  const GdsLibrary& lib = readGds(gdsPath);
  const GdsStructure& s = lib.structure(cell);
  if (!s.references.empty())
    fail(176, "cell {}: its structure in {} places {} other structure(s) (first {}): obleff measures sa/sb/sd on a "
              "cell's own shapes and does not flatten references (use --netlist plain for this cell)",
         cell, gdsPath, s.references.size(), s.references.front());
  Raster r(gridPolygons(lib, s, kDiff, "diff"), gridPolygons(lib, s, kPoly, "poly"));
  std::vector<char> seen(r.isGate.size(), 0);
  std::vector<LayoutGate> gates;
  for (int c = 0; c < r.nx * r.ny; ++c)
    if (r.isGate[c] && !seen[c]) gates.push_back(measure(r, gateRegion(r, c, seen), lib, cell));
  return gates;
}

namespace {

struct ExtTerminal {
  std::string net;
  double area = std::nan(""), perim = std::nan("");   // um^2, um; NaN where the line has none
};

struct ExtDevice {
  int line = 0;
  std::string model;
  double x = 0, y = 0, w = 0, l = 0;   // microns; (x, y) the centre of Magic's gate marker
  std::string gate;
  ExtTerminal t1, t2;
};

struct ExtFile {
  double unit = 0;   // microns per .ext unit
  std::vector<ExtDevice> devices;
};

// Whitespace-separated words; "quoted names" are one word, without their quotes.
std::vector<std::pair<std::string, bool>> extWords(const std::string& line) {
  std::vector<std::pair<std::string, bool>> out;
  size_t i = 0;
  while (i < line.size()) {
    if (std::isspace(static_cast<unsigned char>(line[i]))) {
      ++i;
      continue;
    }
    if (line[i] == '"') {
      size_t e = line.find('"', i + 1);
      if (e == std::string::npos) e = line.size();
      out.emplace_back(line.substr(i + 1, e - i - 1), true);
      i = e + 1;
      continue;
    }
    size_t e = i;
    while (e < line.size() && !std::isspace(static_cast<unsigned char>(line[e]))) ++e;
    out.emplace_back(line.substr(i, e - i), false);
    i = e;
  }
  return out;
}

// Magic's .ext: the `scale` line and every `device msubckt` line (Magic's MOSFETs in sky130A).
ExtFile readExt(const std::string& path, const std::string& cell) {
  ExtFile ext;
  std::istringstream in(readFile(path));
  std::string line;
  int n = 0;
  std::vector<std::vector<std::pair<std::string, bool>>> deviceWords;
  std::vector<int> deviceLines;
  auto number = [&](const std::string& s, const char* what) {
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end)
      fail(179, "cell {}: {}:{}: {} '{}' is not a number (is this Magic's .ext of the cell?)", cell, path, n, what, s);
    return v;
  };
  while (std::getline(in, line)) {
    ++n;
    auto w = extWords(line);
    if (w.empty()) continue;
    if (w[0].first == "scale") {
      // scale rscale cscale lscale: lscale counts 1e-8 um (sky130A: 500000, a 0.005 um
      // unit; checked against ext2spice's microns by the matching below).
      if (w.size() < 4) fail(179, "cell {}: {}:{}: a scale line without its length scale", cell, path, n);
      ext.unit = number(w[3].first, "the length scale") * 1e-8;
    } else if (w[0].first == "device" && w.size() > 1 && w[1].first == "msubckt") {
      deviceWords.push_back(w);
      deviceLines.push_back(n);
    }
  }
  if (!(ext.unit > 0)) fail(179, "cell {}: {} has no scale line (is it Magic's .ext of the cell?)", cell, path);
  for (size_t k = 0; k < deviceWords.size(); ++k) {
    const auto& w = deviceWords[k];
    n = deviceLines[k];
    auto malformed = [&](const char* what) {
      fail(179, "cell {}: {}:{}: device line {} (is it Magic's .ext of the cell, and Magic 8.3's format?)", cell, path,
           n, what);
    };
    if (w.size() < 7) malformed("without model and position");
    ExtDevice d;
    d.line = n;
    d.model = toLower(w[2].first);
    double x0 = number(w[3].first, "x"), y0 = number(w[4].first, "y"), x1 = number(w[5].first, "x"),
           y1 = number(w[6].first, "y");
    d.x = 0.5 * (x0 + x1) * ext.unit;
    d.y = 0.5 * (y0 + y1) * ext.unit;
    size_t i = 7;
    for (; i < w.size() && !w[i].second && w[i].first.find('=') != std::string::npos; ++i) {
      auto eq = w[i].first.find('=');
      std::string key = w[i].first.substr(0, eq);
      if (key == "l") d.l = number(w[i].first.substr(eq + 1), "l") * ext.unit;
      if (key == "w") d.w = number(w[i].first.substr(eq + 1), "w") * ext.unit;
    }
    if (!(d.l > 0 && d.w > 0)) malformed("without l= and w=");
    // "substrate" "gate" length attrs, then "terminal" length attrs (area,perimeter) twice.
    if (i + 10 > w.size() || !w[i].second || !w[i + 1].second || !w[i + 4].second || !w[i + 7].second)
      malformed("without substrate, gate and two terminals");
    d.gate = w[i + 1].first;
    auto terminal = [&](size_t at) {
      ExtTerminal t;
      t.net = w[at].first;
      const std::string& attrs = w[at + 2].first;
      auto comma = attrs.find(',');
      if (comma != std::string::npos) {
        t.area = number(attrs.substr(0, comma), "a junction area") * ext.unit * ext.unit;
        t.perim = number(attrs.substr(comma + 1), "a junction perimeter") * ext.unit;
      }
      return t;
    };
    d.t1 = terminal(i + 4);
    d.t2 = terminal(i + 7);
    ext.devices.push_back(d);
  }
  return ext;
}

bool nearEnough(double a, double b, double tol) { return std::abs(a - b) <= tol; }

// The .ext counts whole grid units (areas in units squared); ext2spice prints microns
// rounded (0.095875 as 0.09588), so a value matches within half a unit, or 1e-5 of itself
// for large values printed to 6 digits.
bool sameJunction(const ExtTerminal& e, const std::string& net, double area, double perim, double unit) {
  auto same = [](double x, double y, double quantum) {
    return std::isnan(x) || std::abs(x - y) <= std::max(0.5 * quantum, 1e-5 * std::abs(x)) + 1e-12;
  };
  return e.net == net && same(e.area, area, unit * unit) && same(e.perim, perim, unit);
}

bool sameDevice(const Transistor& t, const ExtDevice& d, double unit) {
  if (t.model != d.model || t.gate != d.gate) return false;
  if (!nearEnough(t.w, d.w, 0.5 * unit) || !nearEnough(t.l, d.l, 0.5 * unit)) return false;
  bool straight = sameJunction(d.t1, t.source, t.as, t.ps, unit) && sameJunction(d.t2, t.drain, t.ad, t.pd, unit);
  bool swapped = sameJunction(d.t1, t.drain, t.ad, t.pd, unit) && sameJunction(d.t2, t.source, t.as, t.ps, unit);
  return straight || swapped;
}

std::string describe(const Transistor& t) {
  return fmt::format("{} ({} w={} l={}, gate {}, junctions {} as={} ps={} and {} ad={} pd={})", t.name, t.model,
                     formatDouble(t.w), formatDouble(t.l), t.gate, t.source, formatDouble(t.as), formatDouble(t.ps),
                     t.drain, formatDouble(t.ad), formatDouble(t.pd));
}

} // namespace

void applyLayoutStress(Subckt& s, const std::string& extPath, const std::string& gdsPath) {
  ExtFile ext = readExt(extPath, s.name);
  const auto& devs = ext.devices;
  // ext2spice numbers devices in an order of its own: each one is matched to its .ext line
  // by what it shares with it. Devices alike in all of that are interchangeable; the first
  // free line goes to the first device (augmenting paths settle any other ambiguity).
  std::vector<std::vector<size_t>> candidates(s.transistors.size());
  for (size_t t = 0; t < s.transistors.size(); ++t)
    for (size_t e = 0; e < devs.size(); ++e)
      if (sameDevice(s.transistors[t], devs[e], ext.unit)) candidates[t].push_back(e);
  std::vector<int> owner(devs.size(), -1);
  std::function<bool(size_t, std::vector<char>&)> assign = [&](size_t t, std::vector<char>& seen) {
    for (size_t e : candidates[t]) {
      if (seen[e]) continue;
      seen[e] = 1;
      if (owner[e] < 0 || assign(static_cast<size_t>(owner[e]), seen)) {
        owner[e] = static_cast<int>(t);
        return true;
      }
    }
    return false;
  };
  for (size_t t = 0; t < s.transistors.size(); ++t) {
    std::vector<char> seen(devs.size(), 0);
    if (!assign(t, seen))
      fail(182, "cell {}: device {} of ext2spice's {} has no device line of its own in Magic's {} (read with a unit "
                "of {} um): the two are not one extraction, or Magic writes another format than 8.3's; check `magic "
                "--version` and extract again",
           s.name, describe(s.transistors[t]), s.sourcePath, extPath, formatDouble(ext.unit));
  }
  std::vector<LayoutGate> gates = layoutGates(gdsPath, s.name);
  std::vector<int> gateOwner(gates.size(), -1);
  double step = ext.unit + 1e-9;
  for (size_t e = 0; e < devs.size(); ++e) {
    if (owner[e] < 0) continue;
    Transistor& t = s.transistors[static_cast<size_t>(owner[e])];
    const ExtDevice& d = devs[e];
    size_t g = 0;
    while (g < gates.size() && !gates[g].contains(d.x, d.y)) ++g;
    if (g == gates.size())
      fail(183, "cell {}: device {} sits at ({}, {}) um in Magic's {}:{}, inside no gate (diff and poly) of the cell in {}: "
                "the layout Magic extracted and the GDS differ; check that both are the kit's own files",
           s.name, t.name, formatDouble(d.x), formatDouble(d.y), extPath, d.line, gdsPath);
    const LayoutGate& gate = gates[g];
    if (!nearEnough(gate.w, t.w, step) || !nearEnough(gate.l, t.l, step))
      fail(184, "cell {}: device {} (w={} l={}) at ({}, {}) um in {}:{} lies on a gate of w={} l={} in {}: the layout "
                "Magic extracted and the GDS differ; check that both are the kit's own files",
           s.name, t.name, formatDouble(t.w), formatDouble(t.l), formatDouble(d.x), formatDouble(d.y), extPath, d.line,
           formatDouble(gate.w), formatDouble(gate.l), gdsPath);
    if (gateOwner[g] >= 0)
      fail(185, "cell {}: devices {} and {} of {} lie on one gate at ({}, {}) um of {}: Magic's positions ({}) do not "
                "single out the devices; check that the .ext and the GDS are the same layout",
           s.name, s.transistors[static_cast<size_t>(gateOwner[g])].name, t.name, s.sourcePath, formatDouble(gate.x),
           formatDouble(gate.y), gdsPath, extPath);
    gateOwner[g] = owner[e];
    t.sa = gate.sa;
    t.sb = gate.sb;
    t.sd = gate.sd;
  }
}

} // namespace obleff
