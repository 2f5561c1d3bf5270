#include "kit/kit.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>

namespace obleff {
namespace fs = std::filesystem;

std::string Devices::tag() const {
  return (models == "combined" ? "" : "_" + models) + (stress ? "" : "_nostress") + "_jct";
}

std::string Devices::describe() const {
  return models + " models (libs.tech/" + (models == "combined" ? "combined" : "ngspice") + "), " +
         (stress ? "layout stress (sa/sb/sd) on every device" : "no layout stress (sa/sb/sd dropped)") +
         ", junctions (ad/as/pd/ps) on every device (extracted: the layout's; plain: the kit's schematic "
         "convention, 0.29 um of diffusion each side)";
}

std::string Devices::flags() const {
  return (models == "combined" ? "" : " --models " + models) + (stress ? "" : " --no-stress");
}

std::string CellLibrary::fullCellName(const std::string& shortName) const {
  return startsWith(shortName, cellPrefix) ? shortName : cellPrefix + shortName;
}

std::vector<std::string> CellLibrary::shippedLibertyFiles() const {
  std::vector<std::string> out;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(libertyDir, ec)) {
    std::string p = e.path().string();
    if (endsWith(p, libertySuffix)) out.push_back(p);
  }
  if (ec) fail(120, "library {}: cannot list {}: {}", name, libertyDir, ec.message());
  std::sort(out.begin(), out.end());
  return out;
}

std::string CellLibrary::shippedLibertyPath(const std::string& corner) const {
  return libertyDir + "/" + cellPrefix + corner + libertySuffix;
}

const CellLibrary& Kit::library(const std::string& n) const {
  for (const auto& l : libraries)
    if (l.name == n) return l;
  std::string known;
  for (const auto& l : libraries) known += (known.empty() ? "" : ", ") + l.name;
  fail(121, "unknown library '{}' in kit {} (known: {})", n, name, known);
}

Kit openKit(const std::string& kitName, const Devices& devices) {
  if (kitName != "sky130A")
    fail(122, "unknown kit '{}': obleff supports only sky130A (the process on this machine)", kitName);
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    fail(123, "PDK_ROOT is not set: point it at the folder holding sky130A (e.g. /opt/pdk)");
  Kit kit;
  kit.name = kitName;
  kit.pdkRoot = root;
  std::string a = kit.pdkRoot + "/sky130A";
  if (!fs::is_directory(a)) fail(124, "kit {} not found at {}: check PDK_ROOT", kitName, a);
  if (devices.models != "combined" && devices.models != "binned")
    fail(127, "--models '{}': the kit has two model sets, combined (libs.tech/combined) and binned (libs.tech/ngspice)",
         devices.models);
  kit.devices = devices;
  std::string models = a + "/libs.tech/" + (devices.models == "combined" ? "combined" : "ngspice");
  kit.modelLib = models + "/sky130.lib.spice";
  kit.spinit = models + "/spinit";
  kit.magicrc = a + "/libs.tech/magic/sky130A.magicrc";

  CellLibrary hd;
  hd.name = "hd";
  hd.cellPrefix = "sky130_fd_sc_hd__";
  std::string hdRef = a + "/libs.ref/sky130_fd_sc_hd";
  hd.libertyDir = hdRef + "/lib";
  hd.libertySuffix = ".lib";
  // The CDL, not the SPICE netlist: same pins and devices (all 437 cells), and the CDL
  // keeps the kit's sa/sb/sd, which the SPICE netlist lacks.
  hd.netlistPath = hdRef + "/cdl/sky130_fd_sc_hd.cdl";
  hd.lefPath = hdRef + "/lef/sky130_fd_sc_hd.lef";
  hd.verilogPath = hdRef + "/verilog/sky130_fd_sc_hd.v";
  hd.magDir = hdRef + "/mag";
  hd.gdsPath = hdRef + "/gds/sky130_fd_sc_hd.gds";
  hd.devices = devices;
  kit.libraries.push_back(hd);

  std::string ll = kit.pdkRoot + "/sky130_fd_sc_hdll";
  if (fs::is_directory(ll)) {
    CellLibrary hdll;
    hdll.name = "hdll";
    hdll.cellPrefix = "sky130_fd_sc_hdll__";
    hdll.libertyDir = ll + "/nldm";
    hdll.libertySuffix = ".lib.gz";
    hdll.netlistPath = ll + "/cdl/sky130_fd_sc_hdll.cdl";
    hdll.lefPath = ll + "/lef/sky130_fd_sc_hdll_merged.lef";
    hdll.verilogPath = ll + "/verilog/sky130_fd_sc_hdll.v";
    hdll.gdsPath = ll + "/gds/sky130_fd_sc_hdll.gds";
    hdll.devices = devices;
    kit.libraries.push_back(hdll);
  }
  for (const auto& f : {kit.modelLib, kit.spinit})
    if (!fs::exists(f)) fail(125, "kit {} is incomplete: {} is missing", kitName, f);
  return kit;
}

std::vector<const CellLibrary*> selectLibraries(const Kit& kit, const std::string& list) {
  std::vector<const CellLibrary*> out;
  for (const auto& n : split(list, ',')) {
    std::string t = trim(n);
    if (t.empty()) continue;
    out.push_back(&kit.library(t));
  }
  if (out.empty()) fail(126, "no library named in '{}' (e.g. --libs hd,hdll)", list);
  return out;
}

} // namespace obleff
