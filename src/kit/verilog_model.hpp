// The kit's functional Verilog model of a cell (the no-power-pins FUNCTIONAL block of
// the library's Verilog file, read where it lies, with the kit's primitives.v), simulated
// by Icarus over every input vector: the cross-check of the function recognised from
// the transistors.
#pragma once
#include "kit/function.hpp"
#include "kit/kit.hpp"
#include <string>

namespace obleff {

// The model's output for every input vector, in CellFunction's vector order.
std::vector<Logic> verilogTruthTable(const CellLibrary& lib, const std::string& cellName, const CellFunction& shape,
                                     const std::string& workDir);

// Throws naming the cell, the vector and both values where the two disagree.
void crossCheckWithVerilog(const CellLibrary& lib, const std::string& cellName, const CellFunction& fn,
                           const std::string& workDir);

} // namespace obleff
