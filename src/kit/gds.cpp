#include "kit/gds.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <memory>
#include <mutex>

namespace obleff {

const std::vector<GdsPolygon>& GdsStructure::polygons(int layer, int datatype) const {
  static const std::vector<GdsPolygon> none;
  auto it = shapes.find({layer, datatype});
  return it == shapes.end() ? none : it->second;
}

double GdsLibrary::microns(long long units) const {
  double perMicron = std::round(1.0 / dbuMicrons);
  if (std::abs(perMicron * dbuMicrons - 1.0) < 1e-9) return static_cast<double>(units) / perMicron;
  return static_cast<double>(units) * dbuMicrons;
}

const GdsStructure& GdsLibrary::structure(const std::string& n) const {
  auto it = structures.find(n);
  if (it == structures.end())
    fail(175, "cell {}: no structure of that name in the GDS {} (check the cell name and that the file is the "
              "library's)", n, path);
  return it->second;
}

namespace {

// Record types (GDSII stream format, release 6).
enum Record : int {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05, STRNAME = 0x06,
  ENDSTR = 0x07, BOUNDARY = 0x08, PATH = 0x09, SREF = 0x0a, AREF = 0x0b, TEXT = 0x0c, LAYER = 0x0d,
  DATATYPE = 0x0e, WIDTH = 0x0f, XY = 0x10, ENDEL = 0x11, SNAME = 0x12, NODE = 0x15, TEXTTYPE = 0x16,
  PATHTYPE = 0x21, NODETYPE = 0x2a, BOX = 0x2d, BOXTYPE = 0x2e,
};
// Data types of a record's payload.
enum DataType : int { NoData = 0, BitArray = 1, Int16 = 2, Int32 = 3, Real4 = 4, Real8 = 5, Ascii = 6 };

struct Element {
  int kind = -1;         // BOUNDARY, BOX, PATH, SREF, AREF, TEXT, NODE
  size_t offset = 0;
  int layer = -1, datatype = 0, pathtype = 0;
  int64_t width = 0;
  std::vector<int64_t> xy;   // database units, x y pairs
  std::string sname;
};

class Parser {
public:
  Parser(const std::string& bytes, const std::string& path) : b_(bytes), path_(path) {}

  GdsLibrary run() {
    GdsLibrary lib;
    lib.path = path_;
    GdsStructure* cur = nullptr;
    std::unique_ptr<Element> el;
    bool sawUnits = false, ended = false;
    size_t pos = 0;
    while (pos < b_.size() && !ended) {
      if (b_.size() - pos < 4) bad(pos, "a record header needs 4 bytes, {} left", b_.size() - pos);
      size_t len = u16(pos);
      int type = byteAt(pos + 2), dt = byteAt(pos + 3);
      if (len < 4 || len % 2) bad(pos, "record length {} (must be even and at least 4)", len);
      if (pos + len > b_.size()) bad(pos, "record 0x{:02x} of {} bytes runs past the end of the file", type, len);
      at_ = pos;
      data_ = pos + 4;
      n_ = len - 4;
      dt_ = dt;
      switch (type) {
        case HEADER: case BGNLIB: break;
        case LIBNAME: lib.name = ascii(); break;
        case UNITS: {
          need(Real8, 16, "UNITS");
          double metres = real8(data_ + 8);
          if (!(metres > 0) || metres > 1e-3) bad(pos, "UNITS gives {} m per database unit", metres);
          lib.dbuMicrons = metres * 1e6;
          sawUnits = true;
          break;
        }
        case ENDLIB:
          if (cur) bad(pos, "ENDLIB inside structure {} (no ENDSTR)", cur->name);
          ended = true;
          break;
        case BGNSTR:
          if (!sawUnits) bad(pos, "a structure before UNITS");
          if (cur) bad(pos, "BGNSTR inside structure {} (no ENDSTR)", cur->name);
          pending_.offset = pos;
          pending_.name.clear();
          inStructure_ = true;
          break;
        case STRNAME: {
          if (!inStructure_ || cur) bad(pos, "STRNAME outside BGNSTR");
          std::string name = ascii();
          if (lib.structures.count(name)) bad(pos, "structure {} defined twice", name);
          pending_.name = name;
          cur = &lib.structures[name];
          *cur = pending_;
          break;
        }
        case ENDSTR:
          if (!cur) bad(pos, "ENDSTR without BGNSTR/STRNAME");
          if (el) bad(pos, "ENDSTR inside an element (no ENDEL)");
          cur = nullptr;
          inStructure_ = false;
          break;
        case BOUNDARY: case PATH: case SREF: case AREF: case TEXT: case NODE: case BOX:
          if (!cur) bad(pos, "element record 0x{:02x} outside a structure", type);
          if (el) bad(pos, "element record 0x{:02x} inside another element (no ENDEL)", type);
          el = std::make_unique<Element>();
          el->kind = type;
          el->offset = pos;
          break;
        case LAYER: inElement(el, "LAYER"); el->layer = int16("LAYER"); break;
        case DATATYPE: case BOXTYPE: case TEXTTYPE: case NODETYPE:
          inElement(el, "DATATYPE");
          el->datatype = int16("DATATYPE");
          break;
        case PATHTYPE: inElement(el, "PATHTYPE"); el->pathtype = int16("PATHTYPE"); break;
        case WIDTH: inElement(el, "WIDTH"); el->width = int32At("WIDTH"); break;
        case SNAME: inElement(el, "SNAME"); el->sname = ascii(); break;
        case XY: {
          inElement(el, "XY");
          if (dt_ != Int32 || n_ % 8 || n_ == 0) bad(pos, "XY of {} bytes (data type {}): not x,y pairs of 4-byte integers", n_, dt_);
          el->xy.resize(n_ / 4);
          for (size_t i = 0; i < el->xy.size(); ++i) el->xy[i] = s32(data_ + 4 * i);
          break;
        }
        case ENDEL:
          if (!el) bad(pos, "ENDEL without an element");
          finish(*el, *cur, lib);
          el.reset();
          break;
        default:
          // STRANS, ANGLE, MAG, COLROW, STRING, PRESENTATION, properties, dates...: nothing
          // of a polygon, but still inside the record structure checked above.
          break;
      }
      pos += len;
    }
    if (!ended) bad(b_.size(), "the file ends without ENDLIB (truncated?)");
    return lib;
  }

private:
  const std::string& b_;
  std::string path_;
  size_t at_ = 0, data_ = 0, n_ = 0;
  int dt_ = 0;
  GdsStructure pending_;
  bool inStructure_ = false;

  template <typename... Args>
  [[noreturn]] void bad(size_t offset, fmt::format_string<Args...> f, Args&&... args) const {
    fail(173, "GDS {}: malformed at byte offset {}: {} (re-export the library from its source; the file is not "
              "usable as it is)", path_, offset, fmt::format(f, std::forward<Args>(args)...));
  }
  int byteAt(size_t i) const { return static_cast<unsigned char>(b_[i]); }
  size_t u16(size_t i) const { return (size_t(byteAt(i)) << 8) | size_t(byteAt(i + 1)); }
  int64_t s32(size_t i) const {
    uint32_t v = (uint32_t(byteAt(i)) << 24) | (uint32_t(byteAt(i + 1)) << 16) | (uint32_t(byteAt(i + 2)) << 8) |
                 uint32_t(byteAt(i + 3));
    return static_cast<int32_t>(v);
  }
  // GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
  double real8(size_t i) const {
    int e = byteAt(i) & 0x7f;
    uint64_t m = 0;
    for (int k = 1; k < 8; ++k) m = (m << 8) | uint64_t(byteAt(i + k));
    double v = std::ldexp(static_cast<double>(m), -56) * std::pow(16.0, e - 64);
    return (byteAt(i) & 0x80) ? -v : v;
  }
  void need(int dt, size_t bytes, const char* what) const {
    if (dt_ != dt || n_ < bytes) bad(at_, "{} has data type {} and {} bytes (expected type {}, {} bytes)", what, dt_, n_, dt, bytes);
  }
  int int16(const char* what) const {
    need(Int16, 2, what);
    return static_cast<int16_t>(u16(data_));
  }
  int64_t int32At(const char* what) const {
    need(Int32, 4, what);
    return s32(data_);
  }
  std::string ascii() const {
    need(Ascii, 1, "a name");
    std::string s = b_.substr(data_, n_);
    while (!s.empty() && s.back() == '\0') s.pop_back();
    return s;
  }
  void inElement(const std::unique_ptr<Element>& el, const char* what) const {
    if (!el) bad(at_, "{} outside an element", what);
  }

  void finish(const Element& e, GdsStructure& s, const GdsLibrary& lib) const {
    auto um = [&lib](int64_t v) { return lib.microns(v); };
    size_t npts = e.xy.size() / 2;
    auto x = [&](size_t i) { return e.xy[2 * i]; };
    auto y = [&](size_t i) { return e.xy[2 * i + 1]; };
    switch (e.kind) {
      case SREF: case AREF:
        if (e.sname.empty()) bad(e.offset, "a reference without SNAME");
        s.references.push_back(e.sname);
        return;
      case TEXT: case NODE: return;
      case BOUNDARY: case BOX: {
        if (e.layer < 0) bad(e.offset, "a shape without LAYER");
        // Closed: the last vertex repeats the first (BOX: exactly 5 vertices).
        if (npts < 4 || x(0) != x(npts - 1) || y(0) != y(npts - 1) || (e.kind == BOX && npts != 5))
          bad(e.offset, "a {} of {} vertices that is not closed", e.kind == BOX ? "BOX" : "BOUNDARY", npts);
        GdsPolygon p;
        p.offset = e.offset;
        for (size_t i = 0; i + 1 < npts; ++i) p.points.push_back({um(x(i)), um(y(i))});
        s.shapes[{e.layer, e.datatype}].push_back(std::move(p));
        return;
      }
      case PATH: {
        if (e.layer < 0) bad(e.offset, "a PATH without LAYER");
        if (npts < 2) bad(e.offset, "a PATH of {} vertices", npts);
        int64_t half = std::llabs(e.width) / 2;
        bool manhattan = true;
        for (size_t i = 0; i + 1 < npts; ++i) manhattan = manhattan && (x(i) == x(i + 1) || y(i) == y(i + 1));
        // Flush (0) or half-width (2) ends; round or custom ends have no exact polygon here.
        if (!manhattan || (e.pathtype != 0 && e.pathtype != 2) || std::llabs(e.width) % 2) {
          s.unsupported[{e.layer, e.datatype}].push_back(e.offset);
          return;
        }
        // One rectangle per segment, each inner joint filled by extending both segments by
        // half the width (a Manhattan mitre); the ends by half the width for type 2 only.
        for (size_t i = 0; i + 1 < npts; ++i) {
          int64_t x0 = x(i), y0 = y(i), x1 = x(i + 1), y1 = y(i + 1);
          int64_t ext0 = (i > 0 || e.pathtype == 2) ? half : 0, ext1 = (i + 2 < npts || e.pathtype == 2) ? half : 0;
          int64_t lox, hix, loy, hiy;
          if (y0 == y1) {
            bool fwd = x1 >= x0;
            lox = std::min(x0, x1) - (fwd ? ext0 : ext1);
            hix = std::max(x0, x1) + (fwd ? ext1 : ext0);
            loy = y0 - half;
            hiy = y0 + half;
          } else {
            bool fwd = y1 >= y0;
            loy = std::min(y0, y1) - (fwd ? ext0 : ext1);
            hiy = std::max(y0, y1) + (fwd ? ext1 : ext0);
            lox = x0 - half;
            hix = x0 + half;
          }
          if (lox == hix || loy == hiy) continue;
          GdsPolygon p;
          p.offset = e.offset;
          p.points = {{um(lox), um(loy)}, {um(hix), um(loy)}, {um(hix), um(hiy)}, {um(lox), um(hiy)}};
          s.shapes[{e.layer, e.datatype}].push_back(std::move(p));
        }
        return;
      }
      default: return;
    }
  }
};

} // namespace

GdsLibrary parseGds(const std::string& bytes, const std::string& path) { return Parser(bytes, path).run(); }

const GdsLibrary& readGds(const std::string& path) {
  static std::mutex m;
  static std::map<std::string, GdsLibrary> memo;   // read once: the hd GDS is 4 MB
  std::lock_guard<std::mutex> lock(m);
  auto it = memo.find(path);
  if (it != memo.end()) return it->second;
  if (!std::filesystem::exists(path))
    fail(174, "GDS {} does not exist (is the kit complete? the layout stress sa/sb/sd is measured on it)", path);
  return memo.emplace(path, parseGds(readFile(path), path)).first->second;
}

} // namespace obleff
