// Cell footprint from the kit's LEF: SIZE w BY h (microns).
#pragma once
#include <string>

namespace obleff {
struct LefSize { double width = 0, height = 0; double area() const { return width * height; } };
LefSize readLefSize(const std::string& lefPath, const std::string& macro);
} // namespace obleff
