// Logical effort: d = tau (g h + p), h = Cout / Cin. The least-squares line of delay
// against h, and the terms it gives once tau is known (from the library's inv_1).
#pragma once
#include "char/arcs.hpp"
#include "kit/netlist.hpp"
#include <optional>
#include <string>
#include <vector>

namespace obleff {

struct LineFit {
  double slope = 0, intercept = 0;
  double worstResidual = 0;   // relative, at the points fitted
  double rmsResidual = 0;     // relative
};
// Least squares (Eigen) of y = slope x + intercept; at least two distinct x.
LineFit fitLine(const std::vector<double>& x, const std::vector<double>& y);

struct EffortTerms {
  double g = 0, p = 0, tau = 0;
  double fitResidual = 0;      // worst relative residual over the training loads
  double heldOutWorst = 0;     // worst relative error of tau (g h + p) at the held-out loads
};
// g and p of a line d(h) with the library's tau.
EffortTerms effortTerms(const LineFit& line, double tau);
// Worst relative error of the model at (h, d) points it never saw.
double playbackError(const EffortTerms& t, const std::vector<double>& h, const std::vector<double>& d);

// Textbook logical effort of an input pin from the cell's own devices: gate width (x L)
// against the reference inverter's, times the resistance of the conducting network from
// the output to the rail through the pin's transistor, against the inverter's (each device
// a conductance W/L, series and parallel solved as a resistor network).
// Defined for single-stage cells only (the pin's transistors drive the output); nullopt
// otherwise (buffers, xnor2's internal stage).
// stackRise/stackFall: series devices on the conducting path through the pin's transistor.
struct TheoreticalEffort { double rise = 0, fall = 0, cinRatio = 0; int stackRise = 1, stackFall = 1; };
std::optional<TheoreticalEffort> theoreticalEffort(const Subckt& cell, const TimingArc& arc,
                                                   const Subckt& inverter);

} // namespace obleff
