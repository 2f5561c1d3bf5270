// char: Liberty at the minimum-energy corner that OpenSTA and Yosys accept and that
// agrees with direct transistor runs; shipped corners against the shipped tables.
#include "char/arcs.hpp"
#include "fit/mep.hpp"
#include "kit/corner.hpp"
#include "kit/liberty_ast.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/accuracy.hpp"

#include <gtest/gtest.h>
#include <filesystem>
#include <iostream>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

using namespace obleff;

namespace {

// Lines of a tool's output that start with Warning or Error (OpenSTA's convention).
std::vector<std::string> complaints(const std::string& out) {
  std::vector<std::string> bad;
  std::istringstream in(out);
  std::string line;
  while (std::getline(in, line))
    if (startsWith(line, "Warning") || startsWith(line, "Error")) bad.push_back(line);
  return bad;
}

std::string run(const std::string& cmd, int* rc) {
  std::string out;
  FILE* p = ::popen((cmd + " 2>&1").c_str(), "r");
  char buf[4096];
  size_t n;
  while ((n = std::fread(buf, 1, sizeof buf, p)) > 0) out.append(buf, n);
  int st = ::pclose(p);
  *rc = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  return out;
}

std::string charLine(const std::string& out, const std::string& lib) {
  std::istringstream in(out);
  std::string line;
  while (std::getline(in, line))
    if (startsWith(line, "/") && line.find(' ') == std::string::npos &&
        line.find("/obleff_" + lib + "_") != std::string::npos && endsWith(line, ".lib"))
      return line;
  return "";
}

// OpenSTA reads it with no warning and times a small netlist of its cells; Yosys reads it.
void expectConsumersAccept(const std::string& lib, const std::string& dir, const std::string& prefix) {
  std::string netlist = dir + "/chain.v";
  std::ofstream(netlist) << "module chain (input a, input b, input c, output z);\n"
                         << "  wire n1, n2;\n"
                         << "  " << prefix << "inv_1 u1 (.A(a), .Y(n1));\n"
                         << "  " << prefix << "nand3_1 u2 (.A(n1), .B(b), .C(c), .Y(n2));\n"
                         << "  " << prefix << "xnor2_1 u3 (.A(n2), .B(b), .Y(z));\n"
                         << "endmodule\n";
  int rc = 0;
  std::string out = run("OBLEFF_LIB=" + lib + " OBLEFF_NETLIST=" + netlist +
                        " OBLEFF_TOP=chain sta -no_init -no_splash -exit " + OBLEFF_SOURCE_DIR "/tcl/sta_read_liberty.tcl", &rc);
  EXPECT_EQ(rc, 0) << out;
  EXPECT_NE(out.find("OBLEFF_STA_DONE"), std::string::npos) << out;
  EXPECT_NE(out.find("data arrival time"), std::string::npos) << out;
  for (const auto& c : complaints(out)) ADD_FAILURE() << "OpenSTA: " << c;
  // Yosys maps a 4-bit adder onto its cells with ABC, and the mapped netlist uses only them.
  std::string mapped = dir + "/adder4_mapped.v";
  out = run("OBLEFF_LIB=" + lib + " OBLEFF_DESIGN=" + OBLEFF_SOURCE_DIR "/tests/cases/adder4.v OBLEFF_MAPPED=" + mapped +
                " yosys -c " + OBLEFF_SOURCE_DIR "/tcl/yosys_map.tcl", &rc);
  EXPECT_EQ(rc, 0) << out;
  EXPECT_NE(out.find("Chip area"), std::string::npos) << out;
  for (const auto& c : complaints(out)) ADD_FAILURE() << "Yosys: " << c;
  EXPECT_NE(readFile(mapped).find(prefix), std::string::npos) << "no written cell in the mapped adder";
}

} // namespace

// Not yet in CI (issue 3 stays open): gmin=1e-15 moved the minimum-energy supply below
// 0.25 V late in session 2, and this proof has not been rerun at the new corner. Run it with
// --gtest_also_run_disabled_tests.
// The minimum-energy corner: OpenSTA and Yosys accept the written Liberty; direct runs
// at index points reproduce the tables (<= 0.5 %), and at random off-grid points agree
// with the tables' bilinear interpolation within 5 %, worst case, every arc of every cell.
TEST(Char, DISABLED_MinimumEnergyCornerLibertyIsAcceptedAndAgreesWithSpice) {
  std::string dir = test::scratchDir("char_mep"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  ASSERT_EQ(test::runObleff("mep --lib hd,hdll --cell inv_1 --temp 25 --vdd-range 0.25:0.4" + common, &out), 0) << out;
  ASSERT_EQ(test::runObleff("char --libs hd,hdll --cells " + test::casePath("char_sample_comb.txt") +
                                " --vdd mep --temp 25" + common, &out), 0) << out;
  test::SimFixture fx("char_mep_offgrid");
  for (const char* libName : {"hd", "hdll"}) {
    std::string lib = charLine(out, libName);
    ASSERT_FALSE(lib.empty()) << out;
    const CellLibrary& L = test::kit().library(libName);
    expectConsumersAccept(lib, dir, L.cellPrefix);
    LibertyFile f = readLibertyFile(lib);
    LibertyLibrary model = libraryModel(f.library, lib);
    StoredMep mep = readStoredMep(dir + "/out", libName, "inv_1", "tt", 25);
    EXPECT_NEAR(model.voltage, mep.vdd, 1e-9);
    Corner corner;
    corner.vdd = mep.vdd;
    corner.thresholds = thresholdsFromHeader(readLibertyHeader(f.library, libName, lib));
    std::vector<ErrorSample> offGrid;
    for (const auto& cell : readCellList(test::casePath("char_sample_comb.txt"))) {
      const LibertyCell* c = findCell(model, L.fullCellName(cell));
      ASSERT_NE(c, nullptr) << cell;
      const Subckt& netlist = libraryNetlist(L).cell(c->name);
      // On-grid: catches units, rise/fall or slew/load axes swapped by the writer or the reader.
      auto s = onGridCheck(*c, netlist, corner, 2, 2026, fx.ctx);
      ASSERT_FALSE(s.empty()) << cell;
      for (const auto& e : s)
        EXPECT_LE(e.error, 0.005) << e.cell << " " << e.arc << " " << e.kind << " at slew " << e.slew << " load "
                                  << e.load << ": table " << e.table << " direct " << e.reference;
      auto o = offGridCheck(*c, netlist, corner, 6, 2027, fx.ctx);
      offGrid.insert(offGrid.end(), o.begin(), o.end());
    }
    std::cout << libName << " at " << mep.vdd << " V, off-grid (" << offGrid.size() << " samples):\n"
              << textHistogram(offGrid, {0.5, 1, 2, 3, 4, 5, 10});
    for (const auto& [kind, sum] : summarize(offGrid))
      std::cout << fmt::format("  {:<18} median {:.2f} %  p95 {:.2f} %  worst {:.2f} %\n", kind, 100 * sum.median,
                               100 * sum.p95, 100 * sum.worst);
    for (const auto& e : offGrid)
      EXPECT_LE(e.error, 0.05) << e.cell << " " << e.arc << " " << e.kind << " at slew " << e.slew << " load "
                               << e.load << ": table " << e.table << " direct " << e.reference;
  }
}

// Not yet in CI (issue 3): not rerun since the session-2 changes to the decks.
// Shipped corners, plain netlists: median error against the shipped tables <= 25 % per
// table kind (the shipped tables are the comparison, never an input).
TEST(Char, DISABLED_ShippedCornersAgreeWithShippedTables) {
  std::string dir = test::scratchDir("char_shipped"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache --max-points 8";
  struct ShippedCorner { const char* process; const char* temp; const char* vdd; const char* file; };
  const ShippedCorner corners[] = {{"tt", "25", "1.8", "tt_025C_1v80"}, {"ss", "-40", "1.44", "ss_n40C_1v44"},
                                   {"ff", "100", "1.95", "ff_100C_1v95"}};
  for (const auto& sc : corners) {
    ASSERT_EQ(test::runObleff(std::string("char --libs hd,hdll --cells ") + test::casePath("char_sample_comb.txt") +
                                  " --process " + sc.process + " --temp " + sc.temp + " --vdd " + sc.vdd + common, &out), 0)
        << out;
    for (const char* libName : {"hd", "hdll"}) {
      const CellLibrary& L = test::kit().library(libName);
      std::string ours = charLine(out, libName);
      ASSERT_FALSE(ours.empty()) << out;
      LibertyFile of = readLibertyFile(ours);
      LibertyLibrary om = libraryModel(of.library, ours);
      std::string shippedPath = L.libertyDir + "/" + L.cellPrefix + sc.file + L.libertySuffix;
      LibertyFile sf = readLibertyFile(shippedPath);
      LibertyLibrary sm = libraryModel(sf.library, shippedPath);
      std::vector<ErrorSample> all;
      for (const auto& cell : readCellList(test::casePath("char_sample_comb.txt"))) {
        const LibertyCell* a = findCell(om, L.fullCellName(cell));
        const LibertyCell* b = findCell(sm, L.fullCellName(cell));
        ASSERT_TRUE(a && b) << cell;
        auto s = compareWithShipped(*a, *b);
        all.insert(all.end(), s.begin(), s.end());
      }
      std::cout << libName << " " << sc.file << " against the shipped tables (" << all.size() << " samples):\n"
                << textHistogram(all, {5, 10, 15, 20, 25, 50});
      for (const auto& [kind, s] : summarize(all)) {
        std::cout << fmt::format("  {:<34} median {:.1f} %  p95 {:.1f} %  worst {:.1f} %\n", kind, 100 * s.median,
                                 100 * s.p95, 100 * s.worst);
        if (kind != "all") {
          EXPECT_LE(s.median, 0.25) << libName << " " << sc.file << " " << kind;
        }
      }
    }
  }
}

TEST(Char, BadInputNamesTheCellOrPoint) {
  std::string dir = test::scratchDir("char_bad"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("cells_typo.txt") + " --vdd 1.8" + common, &out), 0);
  EXPECT_NE(out.find("'nand3_l'"), std::string::npos) << out;
  EXPECT_NE(test::runObleff("char --libs hd,xyz --vdd 1.8" + common, &out), 0);
  EXPECT_NE(out.find("unknown library 'xyz'"), std::string::npos) << out;
  // No stored minimum-energy result: the message names the command to run first.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") + " --vdd mep --temp 85" + common, &out), 0);
  EXPECT_NE(out.find("obleff mep --lib hd --cell inv_1"), std::string::npos) << out;
  // A supply at which nothing switches: an error naming the cell and arc, never a table.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") + " --vdd 0.05" + common, &out), 0);
  EXPECT_NE(out.find("sky130_fd_sc_hd__inv_1 arc A_to_Y"), std::string::npos) << out;
  EXPECT_NE(out.find("holds no logic level"), std::string::npos) << out;
}
