// A small GDSII stream reader: the polygons of a library's structures by (layer, datatype),
// in microns. Enough for the standard cells' layouts (BOUNDARY, BOX, Manhattan PATH);
// references to other structures are listed, not flattened: no cell of the mission uses one.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace obleff {

struct GdsPoint {
  double x = 0, y = 0;   // microns
};

// One closed shape; the closing vertex is not repeated.
struct GdsPolygon {
  std::vector<GdsPoint> points;
  size_t offset = 0;     // byte offset of the element in the file, for messages
};

struct GdsStructure {
  std::string name;
  size_t offset = 0;     // byte offset of its BGNSTR
  std::map<std::pair<int, int>, std::vector<GdsPolygon>> shapes;   // (layer, datatype)
  // Elements that give no polygon here: PATHs other than Manhattan with flush or
  // half-width ends, by (layer, datatype), with their byte offsets.
  std::map<std::pair<int, int>, std::vector<size_t>> unsupported;
  std::vector<std::string> references;   // SREF/AREF structure names, in file order

  // The shapes on one layer; none is an empty list.
  const std::vector<GdsPolygon>& polygons(int layer, int datatype) const;
};

struct GdsLibrary {
  std::string path;
  std::string name;                      // LIBNAME
  double dbuMicrons = 0;                 // one database unit in microns (UNITS)
  std::map<std::string, GdsStructure> structures;

  // Database units in microns, divided by the whole number of units per micron where there
  // is one: 260 units of 0.001 um are 0.26 as printed, not 0.26000000000000001.
  double microns(long long units) const;
  // Error naming the file if the library has no such structure.
  const GdsStructure& structure(const std::string& name) const;
};

// Reads a GDSII file once per path for the process. A malformed file is an error naming
// the file and the byte offset.
const GdsLibrary& readGds(const std::string& path);
GdsLibrary parseGds(const std::string& bytes, const std::string& pathForMessages);

} // namespace obleff
