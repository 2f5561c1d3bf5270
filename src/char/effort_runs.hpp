// The simulations behind logical effort: each arc driven as a stage of a chain of like
// stages. The input slew at a fan-out h is the slew the library's inv_1 produces when it
// drives h times its own input capacitance while driven by that same slew (found by
// fixed-point iteration on direct runs), so p is not inflated by a fixed, too-fast slew.
#pragma once
#include "char/arc_sim.hpp"
#include "liberty/model.hpp"
#include <string>
#include <vector>

namespace obleff {

struct EffortCurve {
  std::string cell, arc, relatedPin;
  double cin = 0;            // F: the pin's `capacitance` in the characterised Liberty
  double cinMeasured = 0;    // F: from the input charge of these runs (rise and fall, all loads)
  std::vector<double> h, slew, load;
  std::vector<double> delayRise, delayFall;   // cell_rise, cell_fall (s)
  std::vector<bool> heldOut;
};

struct ChainSlew {
  double h = 0, slew = 0;    // library slew (s)
  int iterations = 0;
};

// inv_1's self-consistent slew at each h: s = mean(rise, fall transition)(s, h Cin_inv),
// started from the Liberty tables' own fixed point and iterated on direct runs until it
// moves by < 1 %. Also returns inv_1's curve at those slews. Error if it does not settle.
std::vector<ChainSlew> chainSlews(const Subckt& inverter, const LibertyCell& inverterLiberty, const Corner& corner,
                                  const std::vector<double>& h, SimContext& ctx, EffortCurve* inverterCurve);

// The same from given start slews and inv_1's input capacitance (no Liberty needed).
std::vector<ChainSlew> chainSlewsFrom(const Subckt& inverter, double cinv, const std::vector<double>& start,
                                      const Corner& corner, const std::vector<double>& h, SimContext& ctx,
                                      EffortCurve* inverterCurve);

// One arc at loads h x Cin, each driven by the chain slew of the same h.
EffortCurve measureEffortCurve(const Subckt& cell, const TimingArc& arc, double cin, const Corner& corner,
                               const std::vector<ChainSlew>& slews, const std::vector<bool>& heldOut,
                               SimContext& ctx);

} // namespace obleff

#include "fit/effort.hpp"
#include <map>
#include <optional>

namespace obleff {

struct EffortArcResult {
  EffortCurve curve;
  EffortTerms rise, fall, average;       // tau: the library's (from inv_1's average edge)
  // g of each edge against inv_1's same edge (the textbook's comparison: one device type).
  double gRiseVsInverter = 0, gFallVsInverter = 0;
  std::optional<TheoreticalEffort> theory;
  double gAverageTheory = 0;             // the per-edge theory weighted by inv_1's edges (0: none)
};

// A pin's Liberty capacitance against the charge the effort runs measured on it. A pin with
// several sensitising states (xnor2's B when A / when !A) has one Liberty value but a
// measured Cin per state (measured at 1.8 V: 3.26 and 3.45 fF on hd xnor2_1 B): the Liberty
// value is off only by what lies beyond the states' own spread (judged by the pin_capacitance
// bound, src/verify/bounds.cpp). Measured at 1.8 V on the CI sample: <= 0.13 % beyond the
// spread. hd and hdll twins differ by 8 % (hdll's pfets are 0.18 um long, hd's 0.15), so an
// hdll cell given its hd twin's Cin is caught.
struct PinCapacitanceCheck {
  std::string cell, pin;
  double liberty = 0, measuredMean = 0, stateHalfSpread = 0;
  double error = 0;   // max(0, |liberty - mean| - halfSpread) / mean
};

struct LibraryEffort {
  std::string library;
  Corner corner;
  double tau = 0, pInverter = 0;         // from inv_1, average edge
  double fo4 = 0;                        // inv_1 at h = 4, chain slew, direct run (s)
  std::vector<ChainSlew> slews;
  std::vector<EffortArcResult> arcs;     // inv_1's first
  std::vector<PinCapacitanceCheck> pins;
};

struct EffortRequest {
  const CellLibrary* library = nullptr;
  const LibertyLibrary* liberty = nullptr;   // what char wrote at the corner
  Corner corner;
  std::vector<std::string> cells;            // full names; inv_1 is added first
  double refLoad = 20e-15;
  std::vector<double> trainingH = {1, 2, 4, 6, 8};   // plus the reference load's h
  std::vector<double> heldOutH = {1.5, 3, 5, 7};
};

LibraryEffort measureLibraryEffort(const EffortRequest& r, SimContext& ctx);

} // namespace obleff
