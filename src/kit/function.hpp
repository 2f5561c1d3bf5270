// Logic function of a cell from its transistor network (switch-level evaluation).
#pragma once
#include "kit/netlist.hpp"
#include <string>
#include <vector>

namespace obleff {

enum class Logic : char { Zero = '0', One = '1', Z = 'z', X = 'x' };

struct CellFunction {
  std::vector<std::string> inputs;   // signal pins in .subckt order
  std::string output;
  // truth[v]: output for input vector v; bit i of v is inputs[i].
  std::vector<Logic> truth;
  bool threeState() const;
  // Liberty expressions: "function" over all vectors where the output is driven,
  // "three_state" true where it floats (e.g. "!TE").
  std::string libertyFunction() const;
  std::string libertyThreeState() const;
  // Output value for a given assignment of inputs.
  Logic eval(unsigned vector) const { return truth.at(vector); }
  std::string signature() const;     // "01z1..." for twin comparison
};

// Inputs/outputs: CDL *.PININFO where present, else the nodes that drive no gate
// and are driven by transistor channels are outputs. X or oscillation is an error.
CellFunction recogniseFunction(const Subckt& s);

// Sum of products in Liberty syntax for the minterms; "0" / "1" for constants.
std::string sumOfProducts(const std::vector<std::string>& names, const std::vector<bool>& onSet,
                          const std::vector<bool>& dontCare = {});

} // namespace obleff
