#include "kit/verilog_model.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <cctype>
#include <filesystem>
#include <map>
#include <sstream>

namespace obleff {

namespace {

std::string upper(std::string s) {
  for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

// The `ifndef <CELL>_FUNCTIONAL_V ... `endif block: one module, gate primitives only.
std::string functionalBlock(const CellLibrary& lib, const std::string& cellName) {
  std::string text = readFile(lib.verilogPath);
  std::string guard = upper(cellName) + "_FUNCTIONAL_V";
  auto a = text.find("`ifndef " + guard);
  auto b = text.find("`endif  // " + guard);
  if (a == std::string::npos || b == std::string::npos || b < a)
    fail(160, "{}: no functional model of {} (guard {}) in {}", lib.name, cellName, guard, lib.verilogPath);
  return text.substr(a, b - a) + "`endif\n";
}

} // namespace

std::vector<Logic> verilogTruthTable(const CellLibrary& lib, const std::string& cellName, const CellFunction& shape,
                                     const std::string& workDir) {
  // Icarus, not Yosys: the models use the kit's UDPs (primitives.v), which Yosys cannot read.
  namespace fs = std::filesystem;
  fs::create_directories(workDir);
  std::string stem = workDir + "/" + cellName + "__functional";
  writeFileAtomic(stem + ".v", functionalBlock(lib, cellName));
  size_t n = shape.inputs.size();
  std::string ports;
  for (size_t i = 0; i < n; ++i) ports += fmt::format(".{}(v[{}]), ", shape.inputs[i], i);
  std::string bench = fmt::format(
      "`timescale 1ns / 1ps\nmodule obleff_truth_table;\n  reg [{}:0] v;\n  wire y;\n  {} dut ({}.{}(y));\n"
      "  integer i;\n  initial begin\n    for (i = 0; i < {}; i = i + 1) begin\n      v = i;\n      #1;\n"
      "      $display(\"OBLEFF_ROW %0d %b\", i, y);\n    end\n    $finish;\n  end\nendmodule\n",
      n - 1, cellName, ports, shape.output, 1u << n);
  writeFileAtomic(stem + "_tb.v", bench);
  std::string primitives = fs::path(lib.verilogPath).parent_path().string() + "/primitives.v";
  requireTool("iverilog");
  requireTool("vvp");
  auto [code, out] = runCommand(fmt::format("iverilog -o {0}.vvp {1} {0}.v {0}_tb.v && vvp -n {0}.vvp </dev/null",
                                            shellQuote(stem), shellQuote(primitives)));
  if (code != 0)
    fail(161, "{}: Icarus could not simulate the kit's Verilog model {}.v (exit {}):\n{}", cellName, stem, code,
         out.size() > 3000 ? out.substr(out.size() - 3000) : out);
  std::vector<Logic> truth(size_t{1} << n, Logic::X);
  std::vector<bool> seen(truth.size(), false);
  std::istringstream in(out);
  std::string line;
  while (std::getline(in, line)) {
    auto tok = splitWhitespace(line);
    if (tok.size() != 3 || tok[0] != "OBLEFF_ROW") continue;
    size_t v = std::stoul(tok[1]);
    if (v >= truth.size()) continue;
    char o = tok[2][0];
    truth[v] = o == '0' ? Logic::Zero : o == '1' ? Logic::One : o == 'z' ? Logic::Z : Logic::X;
    seen[v] = true;
  }
  for (size_t v = 0; v < seen.size(); ++v)
    if (!seen[v]) fail(162, "{}: the model printed no value for input vector {} ({}.v); output:\n{}", cellName, v, stem, out);
  return truth;
}

void crossCheckWithVerilog(const CellLibrary& lib, const std::string& cellName, const CellFunction& fn,
                           const std::string& workDir) {
  auto model = verilogTruthTable(lib, cellName, fn, workDir);
  for (size_t v = 0; v < model.size(); ++v) {
    if (model[v] == fn.truth[v]) continue;
    std::string vec;
    for (size_t i = 0; i < fn.inputs.size(); ++i) vec += fmt::format("{}{}={}", vec.empty() ? "" : " ", fn.inputs[i], (v >> i) & 1);
    fail(163, "{}: the transistor netlist gives {}={} at {} but the kit's Verilog model ({}) gives {}: the "
              "netlist or the recognition is wrong; nothing is characterised",
         cellName, fn.output, static_cast<char>(fn.truth[v]), vec, lib.verilogPath, static_cast<char>(model[v]));
  }
}

} // namespace obleff
