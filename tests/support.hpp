// Shared by the tests: the kit where it lies, a fresh cache per test binary run.
#pragma once
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "sim/cache.hpp"
#include "sim/ngspice.hpp"
#include "sim/pool.hpp"

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <vector>
#include <string>
#include <unistd.h>

namespace obleff::test {

inline const Kit& kit() {
  static Kit k = openKit("sky130A");
  return k;
}

inline std::string scratchDir(const std::string& name) {
  std::string d = std::filesystem::temp_directory_path().string() + "/obleff_test_" +
                  std::to_string(::getpid()) + "/" + name;
  std::filesystem::create_directories(d);
  return d;
}

// Fresh cache: tests assert values from real ngspice runs, never from an old cache.
struct SimFixture {
  Cache cache;
  SimContext ctx;
  explicit SimFixture(const std::string& name) : cache(scratchDir(name) + "/cache") {
    ctx.kit = &kit();
    ctx.cache = &cache;
    ctx.jobs = defaultJobs();
    ctx.workDir = scratchDir(name) + "/decks";
  }
};

inline std::string casePath(const std::string& f) { return std::string(OBLEFF_SOURCE_DIR) + "/tests/cases/" + f; }


// The id of the obleff Error a call throws (0 if none); its message in *message when given.
int errorId(const std::function<void()>& f, std::string* message = nullptr);
// Expects f to stop with error `id` whose message names `mustName` (a test failure otherwise).
void expectError(const std::function<void()>& f, int id, const std::string& mustName);

// Test inputs made here, never by the product: a copy of `cell` with the length of the first
// transistor gated by `pin` doubled (an nfet where there is one: near threshold the hvt pfets are
// the weak side), or with the stress parameters (sa = sb = sd = 0) of the first pfet gated by
// `pin` that has them dropped. *which names the device; a cell without one fails the test.
Subckt withOneLengthDoubled(const Subckt& cell, const std::string& pin, std::string* which);
Subckt withOneStressDropped(const Subckt& cell, const std::string& pin, std::string* which);

// Runs the obleff binary; returns exit status, output in *out (stdout+stderr).
int runObleff(const std::string& args, std::string* out, const std::string& envPrefix = "");

} // namespace obleff::test
