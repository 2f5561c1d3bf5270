#include "fit/effort.hpp"
#include "util/error.hpp"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace obleff {

LineFit fitLine(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() != y.size() || x.size() < 2) fail(600, "internal: a line fit needs two or more (x, y) pairs");
  std::set<double> distinct(x.begin(), x.end());
  if (distinct.size() < 2) fail(600, "internal: a line fit needs two distinct x");
  Eigen::MatrixXd A(x.size(), 2);
  Eigen::VectorXd b(x.size());
  // Relative residuals are what is reported, so each row is weighted by 1/y: the small
  // delays at h = 1 count as much as the large ones at h = 8.
  for (size_t i = 0; i < x.size(); ++i) {
    A(i, 0) = x[i] / y[i];
    A(i, 1) = 1 / y[i];
    b(i) = 1;
  }
  Eigen::Vector2d c = A.colPivHouseholderQr().solve(b);
  LineFit f;
  f.slope = c(0);
  f.intercept = c(1);
  double sq = 0;
  for (size_t i = 0; i < x.size(); ++i) {
    double r = std::abs((f.slope * x[i] + f.intercept) / y[i] - 1);
    f.worstResidual = std::max(f.worstResidual, r);
    sq += r * r;
  }
  f.rmsResidual = std::sqrt(sq / x.size());
  return f;
}

EffortTerms effortTerms(const LineFit& line, double tau) {
  if (!(tau > 0)) fail(601, "internal: tau {} must be positive", tau);
  EffortTerms t;
  t.tau = tau;
  t.g = line.slope / tau;
  t.p = line.intercept / tau;
  t.fitResidual = line.worstResidual;
  return t;
}

double playbackError(const EffortTerms& t, const std::vector<double>& h, const std::vector<double>& d) {
  double worst = 0;
  for (size_t i = 0; i < h.size(); ++i)
    worst = std::max(worst, std::abs(t.tau * (t.g * h[i] + t.p) / d[i] - 1));
  return worst;
}

namespace {

// Conductance between `from` and `to` through the transistors of one type that conduct in
// `state` (gate at a pin of known value), each W/L x m; nets solved as a resistor network.
double networkConductance(const Subckt& c, bool pfet, const std::map<std::string, int>& state,
                          const std::string& from, const std::string& to) {
  std::map<std::string, int> node;
  auto id = [&](const std::string& n) {
    auto it = node.find(n);
    if (it != node.end()) return it->second;
    int k = static_cast<int>(node.size());
    node[n] = k;
    return k;
  };
  id(from);
  id(to);
  std::vector<std::tuple<int, int, double>> edges;
  for (const auto& t : c.transistors) {
    if (t.isPfet() != pfet) continue;
    auto g = state.find(t.gate);
    if (g == state.end()) continue;   // gate on an internal net: not this stage
    bool on = pfet ? g->second == 0 : g->second == 1;
    if (on) edges.emplace_back(id(t.drain), id(t.source), t.w / t.l * t.m);
  }
  int n = static_cast<int>(node.size());
  Eigen::MatrixXd G = Eigen::MatrixXd::Zero(n, n);
  for (auto [a, b, g] : edges) {
    G(a, a) += g; G(b, b) += g; G(a, b) -= g; G(b, a) -= g;
  }
  // V(from) = 1, V(to) = 0: solve the other nodes, then the current out of `from`.
  int f = node[from], z = node[to];
  std::vector<int> rest;
  for (int k = 0; k < n; ++k) if (k != f && k != z) rest.push_back(k);
  Eigen::VectorXd v = Eigen::VectorXd::Zero(n);
  v(f) = 1;
  if (!rest.empty()) {
    Eigen::MatrixXd Grr(rest.size(), rest.size());
    Eigen::VectorXd rhs(rest.size());
    for (size_t i = 0; i < rest.size(); ++i) {
      for (size_t j = 0; j < rest.size(); ++j) Grr(i, j) = G(rest[i], rest[j]);
      Grr(i, i) += 1e-12;   // a floating node (no conducting device) stays solvable
      rhs(i) = -G(rest[i], f);
    }
    Eigen::VectorXd x = Grr.ldlt().solve(rhs);
    for (size_t i = 0; i < rest.size(); ++i) v(rest[i]) = x(i);
  }
  double current = 0;
  for (int k = 0; k < n; ++k) current += G(f, k) * v(k);
  return current;
}

// Fewest conducting devices of one type from `from` to `to` that include a device gated by
// `pin` (breadth-first search on the nets, with a flag for having passed the pin's device).
int stackDepth(const Subckt& c, bool pfet, const std::map<std::string, int>& state, const std::string& pin,
               const std::string& from, const std::string& to) {
  std::map<std::pair<std::string, bool>, int> dist;
  std::vector<std::pair<std::string, bool>> frontier = {{from, false}};
  dist[{from, false}] = 0;
  while (!frontier.empty()) {
    std::vector<std::pair<std::string, bool>> next;
    for (const auto& [net, passed] : frontier) {
      int d = dist[{net, passed}];
      if (net == to && passed) return d;
      if (net == to) continue;   // the rail ends a path
      for (const auto& t : c.transistors) {
        if (t.isPfet() != pfet) continue;
        auto g = state.find(t.gate);
        if (g == state.end() || (pfet ? g->second != 0 : g->second != 1)) continue;
        std::string other = t.drain == net ? t.source : t.source == net ? t.drain : "";
        if (other.empty()) continue;
        std::pair<std::string, bool> k = {other, passed || t.gate == pin};
        if (!dist.count(k)) { dist[k] = d + 1; next.push_back(k); }
      }
    }
    frontier = std::move(next);
  }
  return 0;
}

double gateArea(const Subckt& c, const std::string& pin) {
  double a = 0;
  for (const auto& t : c.transistors)
    if (t.gate == pin) a += t.w * t.l * t.m;
  return a;
}

bool drivesOutput(const Subckt& c, const std::string& pin, const std::string& out) {
  for (const auto& t : c.transistors)
    if (t.gate == pin && (t.drain == out || t.source == out)) return true;
  return false;
}

} // namespace

std::optional<TheoreticalEffort> theoreticalEffort(const Subckt& cell, const TimingArc& arc, const Subckt& inverter) {
  if (!drivesOutput(cell, arc.relatedPin, arc.pin) || arc.timingSense != "negative_unate") return std::nullopt;
  auto invPin = [&](const char* dir) {
    for (const auto& p : inverter.pins)
      if (p != "VPWR" && p != "VGND" && p != "VPB" && p != "VNB" && (p == "Y") == (std::string(dir) == "out")) return p;
    fail(602, "{}: no {} pin", inverter.name, dir);
  };
  std::string ia = invPin("in"), iy = invPin("out");
  // After the edge: input 1 pulls the output down through nfets, input 0 up through pfets.
  auto conductance = [&](const Subckt& c, const std::string& pin, const std::string& out,
                         std::map<std::string, int> state, bool rise) {
    state[pin] = rise ? 0 : 1;
    return networkConductance(c, rise, state, out, rise ? "VPWR" : "VGND");
  };
  TheoreticalEffort t;
  t.cinRatio = gateArea(cell, arc.relatedPin) / gateArea(inverter, ia);
  double gr = conductance(cell, arc.relatedPin, arc.pin, arc.sideInputs, true);
  double gf = conductance(cell, arc.relatedPin, arc.pin, arc.sideInputs, false);
  double ir = conductance(inverter, ia, iy, {}, true), iff = conductance(inverter, ia, iy, {}, false);
  if (!(gr > 0) || !(gf > 0)) return std::nullopt;
  t.rise = t.cinRatio * ir / gr;
  t.fall = t.cinRatio * iff / gf;
  auto rising = arc.sideInputs, falling = arc.sideInputs;
  rising[arc.relatedPin] = 0;
  falling[arc.relatedPin] = 1;
  t.stackRise = stackDepth(cell, true, rising, arc.relatedPin, arc.pin, "VPWR");
  t.stackFall = stackDepth(cell, false, falling, arc.relatedPin, arc.pin, "VGND");
  return t;
}

} // namespace obleff
