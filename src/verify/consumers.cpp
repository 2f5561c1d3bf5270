#include "verify/consumers.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <filesystem>

namespace obleff {

namespace fs = std::filesystem;

const char* const kNoComplaint = "exit 0, no line starting with Warning or Error";

std::string consumerChainVerilog(const std::vector<std::string>& cells, const std::string& prefix) {
  std::string v = "module chain (input a, input b, input c, output z);\n";
  std::string prev = "a";
  int k = 0;
  for (const auto& c : cells) {
    std::string full = prefix + c, out = "n" + std::to_string(++k);
    v += "  wire " + out + ";\n";
    std::string pins;
    if (startsWith(c, "inv")) pins = ".A(" + prev + "), .Y(" + out + ")";
    else if (startsWith(c, "buf")) pins = ".A(" + prev + "), .X(" + out + ")";
    else if (startsWith(c, "nand3")) pins = ".A(" + prev + "), .B(b), .C(c), .Y(" + out + ")";
    else if (startsWith(c, "nor2") || startsWith(c, "xnor2")) pins = ".A(" + prev + "), .B(b), .Y(" + out + ")";
    else if (startsWith(c, "einvp")) pins = ".A(" + prev + "), .TE(b), .Z(" + out + ")";
    else if (startsWith(c, "o21ai") || startsWith(c, "a21oi"))
      pins = ".A1(" + prev + "), .A2(b), .B1(c), .Y(" + out + ")";
    else
      fail(716, "check: the consumer chain has no pin plan for '{}' (inv, buf, nand3, nor2, xnor2, einvp, o21ai, a21oi): a cell it "
                "does not know is never left out of the chain; add its pins in src/verify/consumers.cpp or take it "
                "out of the sample", c);
    v += "  " + full + " u" + std::to_string(k) + " (" + pins + ");\n";
    prev = out;
  }
  return v + "  assign z = " + prev + ";\nendmodule\n";
}

std::vector<Finding> consumersAccept(const std::string& lib, const std::string& prefix, const std::string& dir,
                                     const std::vector<std::string>& cells) {
  std::vector<Finding> f;
  fs::create_directories(dir);
  std::string netlist = dir + "/chain.v";
  writeFileAtomic(netlist, consumerChainVerilog(cells, prefix));
  requireTool("sta");
  requireTool("yosys");
  auto [rc, out] = runCommand("OBLEFF_LIB=" + shellQuote(lib) + " OBLEFF_NETLIST=" + shellQuote(netlist) +
                              " OBLEFF_TOP=chain sta -no_init -no_splash -exit " OBLEFF_SOURCE_DIR "/tcl/sta_read_liberty.tcl");
  auto bad = toolComplaints(out);
  f.push_back({"OpenSTA reads " + fs::path(lib).filename().string() + " and times a chain of its cells",
               rc == 0 && bad.empty() && out.find("data arrival time") != std::string::npos, kNoComplaint,
               bad.empty() ? (rc == 0 ? "no warning, no error" : "exit " + std::to_string(rc)) : bad.front()});
  std::string mapped = dir + "/adder4_mapped.v";
  std::tie(rc, out) = runCommand("OBLEFF_LIB=" + shellQuote(lib) + " OBLEFF_DESIGN=" OBLEFF_SOURCE_DIR
                                 "/tests/cases/adder4.v OBLEFF_MAPPED=" + shellQuote(mapped) +
                                 " yosys -c " OBLEFF_SOURCE_DIR "/tcl/yosys_map.tcl");
  bad = toolComplaints(out);
  bool usesOurs = fs::exists(mapped) && readFile(mapped).find(prefix) != std::string::npos;
  f.push_back({"Yosys maps tests/cases/adder4.v onto " + fs::path(lib).filename().string() + " (only its cells)",
               rc == 0 && bad.empty() && usesOurs, kNoComplaint,
               bad.empty() ? (rc == 0 ? (usesOurs ? "mapped" : "no written cell in the netlist") : "exit " + std::to_string(rc))
                           : bad.front()});
  return f;
}

} // namespace obleff
