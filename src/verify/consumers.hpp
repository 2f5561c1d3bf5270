// The consumers' checks: OpenSTA reads a written Liberty and times a chain of its cells; Yosys
// maps tests/cases/adder4.v onto it with only its cells.
#pragma once
#include "verify/bounds.hpp"

#include <string>
#include <vector>

namespace obleff {

// What a consumer check requires of a tool's output.
extern const char* const kNoComplaint;

// A Verilog chain through every cell of the list (short names; inputs other than the chain's
// tied to primary inputs). A cell whose pins it does not know is error 716, never left out.
std::string consumerChainVerilog(const std::vector<std::string>& cells, const std::string& prefix);

// The two findings (OpenSTA, Yosys) for the Liberty `lib`, working in `dir`.
std::vector<Finding> consumersAccept(const std::string& lib, const std::string& prefix, const std::string& dir,
                                     const std::vector<std::string>& cells);

} // namespace obleff
