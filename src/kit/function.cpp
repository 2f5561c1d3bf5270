#include "kit/function.hpp"
#include "util/error.hpp"

#include <algorithm>
#include <map>
#include <numeric>
#include <set>

namespace obleff {

bool CellFunction::threeState() const {
  return std::any_of(truth.begin(), truth.end(), [](Logic l) { return l == Logic::Z; });
}

std::string CellFunction::signature() const {
  std::string s;
  for (Logic l : truth) s.push_back(static_cast<char>(l));
  return s;
}

namespace {

struct UnionFind {
  std::vector<int> p;
  explicit UnionFind(size_t n) : p(n) { std::iota(p.begin(), p.end(), 0); }
  int find(int x) { while (p[x] != x) x = p[x] = p[p[x]]; return x; }
  void unite(int a, int b) { p[find(a)] = find(b); }
};

// An implicant: value bits and a mask of the bits that matter.
struct Cube { unsigned value, mask; bool operator<(const Cube& o) const { return std::tie(value, mask) < std::tie(o.value, o.mask); } };

} // namespace

std::string sumOfProducts(const std::vector<std::string>& names, const std::vector<bool>& onSet,
                          const std::vector<bool>& dontCare) {
  const unsigned n = static_cast<unsigned>(names.size());
  const unsigned full = (1u << n) - 1;
  std::set<Cube> current;
  size_t onCount = 0;
  for (unsigned v = 0; v < onSet.size(); ++v) {
    bool dc = v < dontCare.size() && dontCare[v];
    if (onSet[v] || dc) current.insert({v, full});
    onCount += onSet[v];
  }
  if (onCount == 0) return "0";
  if (current.size() == onSet.size()) return "1";
  // Quine-McCluskey: merge cubes that differ in one cared bit until none merge.
  std::set<Cube> primes;
  while (!current.empty()) {
    std::set<Cube> next, merged;
    for (auto a = current.begin(); a != current.end(); ++a)
      for (auto b = std::next(a); b != current.end(); ++b) {
        if (a->mask != b->mask) continue;
        unsigned diff = (a->value ^ b->value) & a->mask;
        if (diff && !(diff & (diff - 1))) {
          next.insert({a->value & ~diff, a->mask & ~diff});
          merged.insert(*a);
          merged.insert(*b);
        }
      }
    for (const auto& c : current)
      if (!merged.count(c)) primes.insert(c);
    current = std::move(next);
  }
  // Greedy cover: pick the prime covering most uncovered minterms (ties: fewer literals).
  std::set<unsigned> uncovered;
  for (unsigned v = 0; v < onSet.size(); ++v)
    if (onSet[v]) uncovered.insert(v);
  std::vector<Cube> chosen;
  while (!uncovered.empty()) {
    const Cube* best = nullptr;
    size_t bestCount = 0;
    for (const auto& p : primes) {
      size_t c = 0;
      for (unsigned v : uncovered)
        if ((v & p.mask) == (p.value & p.mask)) ++c;
      if (c > bestCount || (c == bestCount && best && __builtin_popcount(p.mask) < __builtin_popcount(best->mask))) {
        best = &p;
        bestCount = c;
      }
    }
    chosen.push_back(*best);
    for (auto it = uncovered.begin(); it != uncovered.end();)
      it = ((*it & best->mask) == (best->value & best->mask)) ? uncovered.erase(it) : std::next(it);
  }
  std::sort(chosen.begin(), chosen.end(), [](const Cube& a, const Cube& b) {
    return std::make_pair(~a.mask & 0xffffu, a.value) > std::make_pair(~b.mask & 0xffffu, b.value);
  });
  std::string out;
  for (size_t k = 0; k < chosen.size(); ++k) {
    std::string term;
    int lits = 0;
    for (unsigned i = 0; i < n; ++i) {
      if (!(chosen[k].mask >> i & 1)) continue;
      term += (lits++ ? "&" : "") + std::string((chosen[k].value >> i & 1) ? "" : "!") + names[i];
    }
    if (chosen.size() > 1 && lits > 1) term = "(" + term + ")";
    out += (k ? " | " : "") + term;
  }
  return chosen.size() == 1 ? "(" + out + ")" : "(" + out + ")";
}

std::string CellFunction::libertyFunction() const {
  std::vector<bool> on(truth.size()), floating(truth.size());
  for (size_t v = 0; v < truth.size(); ++v) {
    on[v] = truth[v] == Logic::One;
    floating[v] = truth[v] == Logic::Z;   // don't-care: three_state covers it
  }
  return sumOfProducts(inputs, on, floating);
}

std::string CellFunction::libertyThreeState() const {
  std::vector<bool> z(truth.size());
  for (size_t v = 0; v < truth.size(); ++v) z[v] = truth[v] == Logic::Z;
  return sumOfProducts(inputs, z);
}

CellFunction recogniseFunction(const Subckt& s) {
  std::map<std::string, int> idx;
  auto node = [&](const std::string& n) {
    auto it = idx.find(n);
    if (it != idx.end()) return it->second;
    int k = static_cast<int>(idx.size());
    idx[n] = k;
    return k;
  };
  std::set<std::string> channelNodes, gateNodes;
  for (const auto& t : s.transistors) {
    node(t.drain); node(t.gate); node(t.source);
    channelNodes.insert(t.drain); channelNodes.insert(t.source); gateNodes.insert(t.gate);
  }
  CellFunction f;
  std::vector<std::string> outputs;
  for (const auto& p : s.pins) {
    if (powerPinKind(p) != PinDirection::Unknown) continue;
    auto pi = s.pinInfo.find(p);
    bool isOut = pi != s.pinInfo.end() ? pi->second == PinDirection::Output : channelNodes.count(p) > 0;
    (isOut ? outputs : f.inputs).push_back(p);
  }
  if (outputs.size() != 1)
    fail(160, "cell {}: {} output pins found; obleff characterises single-output combinational cells",
         s.name, outputs.size());
  if (f.inputs.empty() || f.inputs.size() > 8)
    fail(161, "cell {}: {} input pins (1 to 8 supported)", s.name, f.inputs.size());
  f.output = outputs.front();
  for (const auto& in : f.inputs)
    if (channelNodes.count(in))
      fail(162, "cell {}: input {} drives a transistor channel (pass-gate input): not a static CMOS cell",
           s.name, in);
  const int N = static_cast<int>(idx.size());
  const int outNode = idx.count(f.output) ? idx[f.output] : -1;
  if (outNode < 0) fail(163, "cell {}: output {} connects to no transistor", s.name, f.output);

  for (unsigned v = 0; v < (1u << f.inputs.size()); ++v) {
    std::vector<Logic> val(N, Logic::X);
    auto setRail = [&](const char* n, Logic l) { auto it = idx.find(n); if (it != idx.end()) val[it->second] = l; };
    std::vector<char> fixed(N, 0);
    for (const char* p : {"VPWR", "VPB"}) setRail(p, Logic::One);
    for (const char* p : {"VGND", "VNB"}) setRail(p, Logic::Zero);
    for (size_t i = 0; i < f.inputs.size(); ++i) {
      auto it = idx.find(f.inputs[i]);
      if (it != idx.end()) val[it->second] = (v >> i & 1) ? Logic::One : Logic::Zero;
    }
    for (const auto& [n, k] : idx)
      if (val[k] != Logic::X) fixed[k] = 1;
    // Fixpoint: internal nodes (e.g. an inverted enable) gate later stages. Each rail
    // terminal is its own leaf, so no path runs *through* a rail: VPWR-X-VGND must not
    // merge every node that touches a supply.
    const int nT = static_cast<int>(s.transistors.size());
    auto terminal = [&](const std::string& n, int t, int side) {
      return powerPinKind(n) == PinDirection::Unknown ? idx[n] : N + 2 * t + side;
    };
    for (int iter = 0; iter < 4 * N + 4; ++iter) {
      UnionFind sure(N + 2 * nT), maybe(N + 2 * nT);
      for (int ti = 0; ti < nT; ++ti) {
        const auto& t = s.transistors[ti];
        Logic g = val[idx[t.gate]];
        Logic on = t.isPfet() ? Logic::Zero : Logic::One;
        int d = terminal(t.drain, ti, 0), so = terminal(t.source, ti, 1);
        if (g == on) { sure.unite(d, so); maybe.unite(d, so); }
        else if (g == Logic::X || g == Logic::Z) maybe.unite(d, so);
      }
      bool changed = false;
      for (const auto& [n, k] : idx) {
        if (fixed[k]) continue;
        bool sure1 = false, sure0 = false, maybe1 = false, maybe0 = false;
        for (int ti = 0; ti < nT; ++ti) {
          const auto& t = s.transistors[ti];
          for (int side = 0; side < 2; ++side) {
            const std::string& rn = side ? t.source : t.drain;
            PinDirection kind = powerPinKind(rn);
            if (kind == PinDirection::Unknown) continue;
            bool isOne = kind == PinDirection::Supply;
            int leaf = N + 2 * ti + side;
            if (sure.find(k) == sure.find(leaf)) (isOne ? sure1 : sure0) = true;
            if (maybe.find(k) == maybe.find(leaf)) (isOne ? maybe1 : maybe0) = true;
          }
        }
        Logic nv = Logic::X;
        if (sure1 && !maybe0) nv = Logic::One;
        else if (sure0 && !maybe1) nv = Logic::Zero;
        else if (!maybe1 && !maybe0) nv = Logic::Z;
        if (nv != val[k]) { val[k] = nv; changed = true; }
      }
      if (!changed) break;
    }
    Logic o = val[outNode];
    if (o == Logic::X)
      fail(164, "cell {}: output {} is unresolved (fight or oscillation) for input vector {}", s.name,
           f.output, v);
    f.truth.push_back(o);
  }
  return f;
}

} // namespace obleff
