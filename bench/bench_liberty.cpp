// Benchmark: obleff's Liberty reader against OpenSTA's read_liberty on the largest
// shipped file, in one run. Prints figures; asserts nothing.
#include "kit/kit.hpp"
#include "kit/liberty_ast.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iostream>

using namespace obleff;

static double seconds(std::chrono::steady_clock::time_point a) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - a).count();
}

int main(int argc, char** argv) {
  try {
    Kit kit = openKit();
    std::string largest;
    uintmax_t size = 0;
    for (const auto& lib : kit.libraries)
      for (const auto& f : lib.shippedLibertyFiles())
        if (std::filesystem::file_size(f) > size) { size = std::filesystem::file_size(f); largest = f; }
    if (argc > 1) largest = argv[1];
    // Median of 3 for each reader.
    double ours = 1e9;
    size_t cells = 0;
    for (int i = 0; i < 3; ++i) {
      auto t0 = std::chrono::steady_clock::now();
      LibertyFile f = readLibertyFile(largest);
      ours = std::min(ours, seconds(t0));
      cells = f.library.groupsOf("cell").size();
    }
    std::string tcl = std::filesystem::temp_directory_path().string() + "/obleff_bench_sta.tcl";
    {
      FILE* t = std::fopen(tcl.c_str(), "w");
      std::fprintf(t, "set t0 [clock microseconds]\nread_liberty {%s}\nputs \"STA_SECONDS [expr {([clock microseconds]-$t0)/1e6}]\"\nexit\n",
                   largest.c_str());
      std::fclose(t);
    }
    double sta = 1e9;
    for (int i = 0; i < 3; ++i) {
      requireTool("sta");
      FILE* p = ::popen(("sta -no_init -no_splash -exit " + tcl + " 2>&1").c_str(), "r");
      char line[4096];
      while (p && std::fgets(line, sizeof line, p))
        if (std::string(line).rfind("STA_SECONDS ", 0) == 0) sta = std::min(sta, std::atof(line + 12));
      if (p) ::pclose(p);
    }
    std::cout << "file            " << largest << " (" << size / 1e6 << " MB, " << cells << " cells)\n"
              << "obleff reader   " << fmt::format("{:.3f} s", ours) << "\n"
              << "OpenSTA read    " << (sta < 1e9 ? fmt::format("{:.3f} s", sta) : std::string("sta not found")) << "\n";
    if (sta < 1e9) std::cout << "ratio obleff/sta " << fmt::format("{:.2f}", ours / sta) << " (target <= 1)\n";
  } catch (const Error& e) {
    std::cerr << "Error " << e.id() << ": " << e.what() << "\n";
    return 1;
  }
}
