// BSIM4's length-of-diffusion stress parameters (sa, sb, sd) of each extracted device,
// measured on the cell's GDS: Magic's ext2spice gives junction geometry but no sa/sb/sd.
#pragma once
#include "kit/netlist.hpp"
#include <string>
#include <vector>

namespace obleff {

// Bumped whenever what an extraction writes may change: part of the extraction cache key.
// Version 2: junctions left at zero area and perimeter are split with their node's (withSharedJunctionsSplit).
inline constexpr const char* kLayoutStressVersion = "layout-stress 2";

struct LayoutRect {
  double x0 = 0, y0 = 0, x1 = 0, y1 = 0;   // microns
};

// One gate: a connected region of diff AND poly within one diffusion.
struct LayoutGate {
  double x = 0, y = 0;   // a point inside it (microns, the cell's coordinates)
  double w = 0, l = 0;   // microns; l along the channel (W-weighted mean where it varies)
  // Gate edge to diffusion edge along the channel, crossing the diffusion's other gates:
  // sa on the low-coordinate side (left or bottom), sb on the other (BSIM4 is symmetric in
  // them). A diffusion edge that is not straight gives BSIM4's effective values.
  double sa = 0, sb = 0;
  double sd = 0;         // to the nearest other gate of the same diffusion along the channel; 0 if none
  bool channelAlongX = true;
  std::vector<LayoutRect> area;   // the gate's shape as rectangles
  bool contains(double px, double py) const;   // edges included
};

// Every gate of a cell's GDS structure (diff 65/20, poly 66/20), in the order of their
// lowest-leftmost points. Errors name the cell and the file: a structure with references
// (not flattened), a non-Manhattan shape, a gate whose channel direction is ambiguous.
std::vector<LayoutGate> layoutGates(const std::string& gdsPath, const std::string& cell);

// Sets sa, sb, sd on every device of an ext2spice subcircuit: each device is matched to its
// line in Magic's .ext (by model, w, l, gate net and its two junctions), and the layout gate at
// that line's position gives the values, after checking its w and l against the device's.
void applyLayoutStress(Subckt& extracted, const std::string& extPath, const std::string& gdsPath);

} // namespace obleff
