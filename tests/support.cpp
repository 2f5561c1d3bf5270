#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <array>
#include <cstdio>
#include <sys/wait.h>

namespace obleff::test {

int errorId(const std::function<void()>& f, std::string* message) {
  try {
    f();
  } catch (const Error& e) {
    if (message) *message = e.what();
    return e.id();
  }
  return 0;
}

void expectError(const std::function<void()>& f, int id, const std::string& mustName) {
  std::string message;
  int got = errorId(f, &message);
  EXPECT_EQ(got, id) << (got ? message : "no error (" + mustName + ")");
  if (got) {
    EXPECT_NE(message.find(mustName), std::string::npos) << message;
  }
}

Subckt withOneLengthDoubled(const Subckt& cell, const std::string& pin, std::string* which) {
  Subckt s = cell;
  for (bool wantPfet : {false, true})
    for (auto& t : s.transistors)
      if (t.gate == pin && t.isPfet() == wantPfet) {
        t.l *= 2;
        *which = t.name + " (" + t.model + ") l=" + std::to_string(t.l);
        return s;
      }
  ADD_FAILURE() << cell.name << " has no transistor gated by " << pin;
  return s;
}

Subckt withOneStressDropped(const Subckt& cell, const std::string& pin, std::string* which) {
  Subckt s = cell;
  for (auto& t : s.transistors)
    if (t.gate == pin && t.isPfet() && t.sa > 0) {
      *which = t.name + " (" + t.model + ") sa=" + std::to_string(t.sa) + " sb=" + std::to_string(t.sb) + " -> 0";
      t.sa = t.sb = t.sd = 0;
      return s;
    }
  ADD_FAILURE() << cell.name << " has no pfet gated by " << pin << " with stress parameters";
  return s;
}

int runObleff(const std::string& args, std::string* out, const std::string& envPrefix) {
  std::string cmd = envPrefix + " " + std::string(OBLEFF_BINARY) + " " + args + " 2>&1";
  FILE* p = ::popen(cmd.c_str(), "r");
  std::array<char, 4096> buf;
  size_t n;
  std::string s;
  while ((n = std::fread(buf.data(), 1, buf.size(), p)) > 0) s.append(buf.data(), n);
  int st = ::pclose(p);
  if (out) *out = s;
  return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}

} // namespace obleff::test

#include <filesystem>
#include <gtest/gtest.h>
#include <unistd.h>

namespace {
// Scratch decks and caches of this run are removed when every test passed;
// after a failure they stay for reading.
class ScratchCleanup : public ::testing::Environment {
 public:
  void TearDown() override {
    if (::testing::UnitTest::GetInstance()->Passed())
      std::filesystem::remove_all(std::filesystem::temp_directory_path().string() + "/obleff_test_" +
                                  std::to_string(::getpid()));
  }
};
const auto* registered = ::testing::AddGlobalTestEnvironment(new ScratchCleanup);
}  // namespace
