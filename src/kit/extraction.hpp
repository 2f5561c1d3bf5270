// Cells re-extracted from their layouts with Magic (`--netlist extracted`): device junction
// geometry and parasitic capacitances the kit's plain netlists lack, and each device's own
// sa/sb/sd measured on the library's GDS (kit/layout_stress). Extracted netlists live in
// the cache folder, keyed by the layout, the GDS, the magicrc, Magic's version, the script
// and the stress code's version; never in the repo.
#pragma once
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include <string>
#include <vector>

namespace obleff {

// "plain" (the kit's netlists) or "extracted" (Magic, C only).
bool isNetlistKind(const std::string& kind);
// What a netlist kind adds to result names: "" for plain, "_extracted".
std::string netlistTag(const std::string& kind);

// The Magic extraction of one cell: the path of its SPICE subcircuit in the cache folder,
// extracted now if not there yet. Errors name the cell and Magic's log; there is no
// fallback to the plain netlist.
std::string extractCell(const Kit& kit, const CellLibrary& lib, const std::string& fullName,
                        const std::string& cacheDir);
// The same for several cells of one library, in one Magic run for those not yet extracted.
std::vector<std::string> extractCells(const Kit& kit, const CellLibrary& lib, const std::vector<std::string>& cells,
                                      const std::string& cacheDir);

// The subcircuit of a cell from the netlist kind asked for (read once per process).
// Extracted cells must have the plain netlist's pins in the same order.
const Subckt& cellNetlist(const Kit& kit, const CellLibrary& lib, const std::string& fullName,
                          const std::string& kind, const std::string& cacheDir);

} // namespace obleff
