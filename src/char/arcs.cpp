#include "char/arcs.hpp"
#include "util/error.hpp"

#include <cmath>

namespace obleff {

std::string TimingArc::name() const {
  std::string n = relatedPin + "_to_" + pin;
  if (timingType != "combinational") n += "__" + timingType;
  if (!when.empty()) {
    n += "__when";
    for (const auto& [p, v] : sideInputs) n += "_" + std::string(v ? "" : "n") + p;
  }
  return n;
}

std::string Corner::name() const {
  int t = static_cast<int>(std::lround(temperature));
  int mv = static_cast<int>(std::lround(vdd * 100));
  // Three characters of temperature, n for minus: 025C, 100C, n40C (as the kit's files).
  std::string temp = t < 0 ? fmt::format("n{:02d}", -t) : fmt::format("{:03d}", t);
  return fmt::format("{}_{}C_{}v{:02d}", process, temp, mv / 100, mv % 100);
}

namespace {
std::string whenOf(const std::vector<std::string>& inputs, size_t skip, unsigned v) {
  std::string w;
  for (size_t j = 0; j < inputs.size(); ++j) {
    if (j == skip) continue;
    w += (w.empty() ? "" : "&") + std::string((v >> j & 1) ? "" : "!") + inputs[j];
  }
  return w;
}
} // namespace

std::vector<TimingArc> enumerateArcs(const CellFunction& f) {
  std::vector<TimingArc> arcs;
  const size_t n = f.inputs.size();
  for (size_t i = 0; i < n; ++i) {
    // For each state of the other inputs: does toggling input i move the output, and how?
    std::vector<std::pair<unsigned, std::string>> senses;   // (vector with bit i = 0, sense)
    std::vector<std::pair<unsigned, std::string>> tristate; // enable/disable by this input
    for (unsigned v = 0; v < (1u << n); ++v) {
      if (v >> i & 1) continue;
      Logic lo = f.eval(v), hi = f.eval(v | (1u << i));
      if (lo == hi) continue;
      bool loDriven = lo == Logic::Zero || lo == Logic::One;
      bool hiDriven = hi == Logic::Zero || hi == Logic::One;
      if (loDriven && hiDriven)
        senses.emplace_back(v, lo == Logic::Zero ? "positive_unate" : "negative_unate");
      else if (loDriven != hiDriven)
        tristate.emplace_back(v, hiDriven ? "enable_high" : "enable_low");
    }
    auto sideOf = [&](unsigned v) {
      std::map<std::string, int> side;
      for (size_t j = 0; j < n; ++j)
        if (j != i) side[f.inputs[j]] = static_cast<int>(v >> j & 1);
      return side;
    };
    // One sensitising state: one group, without `when`. Several (o21ai_2's B1 with A1 and A2 in
    // three states): one group per state, each with its `when`, whether or not the sense changes
    // (issue 43: one table for every state was up to 93 % off a direct run in another state at
    // the minimum-energy corner, and 31 % optimistic in one).
    if (senses.size() == 1) {
      TimingArc a;
      a.relatedPin = f.inputs[i];
      a.pin = f.output;
      a.timingSense = senses.front().second;
      a.timingType = "combinational";
      a.sideInputs = sideOf(senses.front().first);
      a.sensitisingWhen = whenOf(f.inputs, i, senses.front().first);
      arcs.push_back(a);
    } else {
      for (const auto& [v, sense] : senses) {
        TimingArc a;
        a.relatedPin = f.inputs[i];
        a.pin = f.output;
        a.timingSense = sense;
        a.timingType = "combinational";
        a.sideInputs = sideOf(v);
        a.when = whenOf(f.inputs, i, v);
        a.sensitisingWhen = a.when;
        arcs.push_back(a);
      }
    }
    if (!tristate.empty()) {
      // The enable pin: three_state_enable / three_state_disable, each simulated in two
      // side states (the data value that the output takes once driven, 1 and 0).
      for (const char* type : {"three_state_enable", "three_state_disable"}) {
        TimingArc a;
        a.relatedPin = f.inputs[i];
        a.pin = f.output;
        a.timingType = type;
        bool enableHigh = tristate.front().second == "enable_high";
        bool isEnable = std::string(type) == "three_state_enable";
        a.timingSense = (enableHigh == isEnable) ? "positive_unate" : "negative_unate";
        for (const auto& [v, kind] : tristate) {
          Logic driven = kind == "enable_high" ? f.eval(v | (1u << i)) : f.eval(v);
          (driven == Logic::One ? a.sideInputs : a.sideInputsDrivenLow) = sideOf(v);
        }
        a.enableHigh = enableHigh;
        arcs.push_back(a);
      }
    }
  }
  if (arcs.empty()) fail(260, "cell output {}: no input moves it (a tie cell has no timing arc)", f.output);
  return arcs;
}

} // namespace obleff
