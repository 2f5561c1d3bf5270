// What comes back from ngspice is a result or a numbered error, never nothing: a garbled result
// line or a nan is an error naming the deck and the point; a session whose ngspice exits, stops
// mid-answer or closes its output ends as an error naming the deck, without a clock; each session
// runs in a run folder of its own. Real ngspice on a deck without device models
// (tests/cases/sim/results.sp), and fake ngspice scripts put first on PATH (tests/cases/sim/ngspice_*).
#include "sim/ngspice.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <cstdlib>
#include <filesystem>
#include <set>

using namespace obleff;
namespace fs = std::filesystem;

namespace {

// One point per entry: the commands it runs, then the result line it echoes ("v 1.5").
Sweep resultSweep(const std::string& label, const std::vector<std::pair<std::string, std::string>>& points) {
  Sweep s;
  s.templateName = test::casePath("sim/results.sp");
  s.label = label;
  s.common["label"] = label;
  for (size_t i = 0; i < points.size(); ++i) {
    SimPoint p;
    p.id = "point " + std::to_string(i) + " of " + label;
    p.params = {{"commands", points[i].first}, {"result", points[i].second}};
    p.measures = {"v"};
    s.points.push_back(p);
  }
  return s;
}

// A folder put first on PATH for the life of the object (the fakes answer `ngspice -v` too, but
// the real version is read first: it is read once per process).
struct PathFirst {
  std::string old;
  explicit PathFirst(const std::string& dir, bool only = false) : old(std::getenv("PATH") ? std::getenv("PATH") : "") {
    ngspiceVersion();
    ::setenv("PATH", (only ? dir : dir + ":" + old).c_str(), 1);
  }
  ~PathFirst() { ::setenv("PATH", old.c_str(), 1); }
};

// A context on one worker, its decks under a scratch folder.
struct OneWorker : test::SimFixture {
  explicit OneWorker(const std::string& name) : SimFixture(name) { ctx.jobs = 1; }
};

const char* kFailingMeasure = "tran 0.1n 1n\nmeas tran v when v(a)=5";   // v(a) stays at 1 V

} // namespace

TEST(NgspiceResults, AGarbledResultLineIsAnErrorNamingDeckAndPoint) {
  OneWorker fx("results_garbled");
  std::string what;
  int id = test::errorId([&] { runSweep(resultSweep("garbled_line", {{"op", "v 1.5 volts"}}), fx.ctx); }, &what);
  EXPECT_EQ(id, 931) << what;
  EXPECT_NE(what.find("point 0"), std::string::npos) << what;
  EXPECT_NE(what.find("OBLEFF 0 v 1.5 volts"), std::string::npos) << what;
  // The deck it names is on disk, to rerun.
  auto at = what.find("deck ");
  ASSERT_NE(at, std::string::npos) << what;
  std::string deck = what.substr(at + 5, what.find(' ', at + 5) - at - 5);
  EXPECT_TRUE(fs::exists(deck)) << deck;
  // A result line that lost its value while no measure failed is garbled too.
  EXPECT_EQ(test::errorId([&] { runSweep(resultSweep("lost_value", {{"op", "v"}}), fx.ctx); }, &what), 931) << what;
}

TEST(NgspiceResults, ANanOrInfValueIsAnErrorNamingDeckAndPoint) {
  OneWorker fx("results_nan");
  std::string what;
  // ngspice itself computes them: log(0) is -INF, -INF - -INF is -NAN.
  const std::string nan = "let a = log(0)\nlet n = a - a", inf = "let a = log(0)";
  EXPECT_EQ(test::errorId([&] { runSweep(resultSweep("nan_value", {{nan, "v $&n"}}), fx.ctx); }, &what), 932) << what;
  EXPECT_NE(what.find("NAN"), std::string::npos) << what;
  EXPECT_NE(what.find("point 0"), std::string::npos) << what;
  EXPECT_NE(what.find("nan_value_"), std::string::npos) << what;   // the deck
  EXPECT_EQ(test::errorId([&] { runSweep(resultSweep("inf_value", {{inf, "v $&a"}}), fx.ctx); }, &what), 932) << what;
  EXPECT_NE(what.find("INF"), std::string::npos) << what;
  EXPECT_EQ(test::errorId([&] { runSweep(resultSweep("word_value", {{"op", "v volts"}}), fx.ctx); }, &what), 932) << what;
}

TEST(NgspiceResults, AFailedMeasureStaysMissingForTheCallersRetryOrError205) {
  OneWorker fx("results_failed_meas");
  Sweep s = resultSweep("failed_meas", {{kFailingMeasure, "v $&v"}, {"let v = 2.5", "v $&v"}});
  std::vector<PointResult> r;
  ASSERT_NO_THROW(r = runSweep(s, fx.ctx));
  EXPECT_FALSE(r[0].ok);
  EXPECT_EQ(r[0].values.count("v"), 0u);
  EXPECT_EQ(r[0].problem, "no value for v");
  ASSERT_TRUE(r[1].ok) << r[1].problem;
  EXPECT_DOUBLE_EQ(r[1].values.at("v"), 2.5);
  std::string what;
  EXPECT_EQ(test::errorId([&] { requireAll(s, r); }, &what), 205) << what;
  EXPECT_NE(what.find(r[0].deck), std::string::npos) << what;
}

TEST(NgspiceResults, OnlyTheTaggedLinesOfThePointAreResults) {
  // ngspice's prompt and its echo of the command are not results; values take SPICE suffixes.
  const std::string out = "ngspice 10004 -> echo \"OBLEFF 3 delay1 $&delay1\"\nOBLEFF 3 delay1 5E-10\n"
                          "ngspice 10005 -> OBLEFF 3 qin1 2.5f\nError: &trans1: no such variable.\nOBLEFF 3 trans1 \n";
  Measures m = parseResultLines(out, 3, "d.sp", "p");
  EXPECT_EQ(m.size(), 2u);
  EXPECT_DOUBLE_EQ(m.at("delay1"), 5e-10);
  EXPECT_DOUBLE_EQ(m.at("qin1"), 2.5e-15);
  std::string what;
  EXPECT_EQ(test::errorId([&] { parseResultLines("OBLEFF 4 delay1 1\n", 3, "d.sp", "p"); }, &what), 931) << what;
  EXPECT_EQ(test::errorId([&] { parseResultLines("OBLEFF 3 delay1 1\nOBLEFF 3 delay1 2\n", 3, "d.sp", "p"); }, &what), 931)
      << what;
  EXPECT_EQ(test::errorId([&] { parseResultLines("OBLEFF 3 trans1\n", 3, "d.sp", "p"); }, &what), 931) << what;
  EXPECT_EQ(test::errorId([&] { parseResultLines("OBLEFF 3 delay1 inf\n", 3, "d.sp", "p"); }, &what), 932) << what;
  EXPECT_NE(what.find("deck d.sp point 3"), std::string::npos) << what;
}

namespace {
// A sweep of `points` points run by the fake ngspice tests/cases/sim/<fake>/ngspice must end on
// error 204 naming its deck and how the session ended.
void expectSessionEnds(const std::string& fake, size_t points, const std::string& how) {
  OneWorker fx("session_" + fake);
  PathFirst first(test::casePath("sim/" + fake));
  std::string what;
  std::vector<std::pair<std::string, std::string>> pts(points, {"op", "v 1.5"});
  EXPECT_EQ(test::errorId([&] { runSweep(resultSweep(fake, pts), fx.ctx); }, &what), 204) << what;
  EXPECT_NE(what.find("deck " + fx.ctx.workDir + "/run_"), std::string::npos) << what;
  EXPECT_NE(what.find(fake + "_"), std::string::npos) << what;
  EXPECT_NE(what.find(how), std::string::npos) << what;
}
} // namespace

TEST(NgspiceSession, AnNgspiceThatAnswersOnceThenExitsIsAnErrorNotAHang) {
  expectSessionEnds("ngspice_answers_once", 2, "exited with status 0 before printing OBLEFF_DONE 2");
}

TEST(NgspiceSession, AnNgspiceThatExitsBeforeItsEndMarkerIsAnError) {
  expectSessionEnds("ngspice_no_end_marker", 1, "exited with status 3 before printing OBLEFF_DONE 1");
}

TEST(NgspiceSession, AnNgspiceThatClosesItsOutputAndLivesOnIsKilledNotWaitedFor) {
  expectSessionEnds("ngspice_closes_output", 1, "closed its output without exiting (killed)");
}

TEST(NgspiceSession, NgspiceMissingFromPathFailsTheSessionWith930) {
  OneWorker fx("session_no_ngspice");
  PathFirst none(test::scratchDir("session_no_ngspice/empty_path"), true);
  std::string what;
  EXPECT_EQ(test::errorId([&] { NgspiceSession s(test::scratchDir("session_no_ngspice"), "none.sp"); }, &what), 930) << what;
  EXPECT_NE(what.find("ngspice is not on PATH"), std::string::npos) << what;
  EXPECT_NE(what.find("apt-get install ngspice"), std::string::npos) << what;
}

TEST(RunFolders, TwoSessionsOfOneContextRunInTwoFoldersEachWithItsOwnSpiceinit) {
  test::SimFixture fx("run_folders");
  fx.ctx.jobs = 2;
  // Two circuits (their labels differ in the header): two sessions; and one sweep of 16 points
  // on two workers: two sessions at once.
  std::vector<std::pair<std::string, std::string>> many(16, {"let v = 1", "v $&v"});
  std::vector<std::vector<PointResult>> runs = {runSweep(resultSweep("folder_a", {{"let v = 1", "v $&v"}}), fx.ctx),
                                                runSweep(resultSweep("folder_b", {{"let v = 2", "v $&v"}}), fx.ctx),
                                                runSweep(resultSweep("folder_c", many), fx.ctx)};
  EXPECT_FALSE(fs::exists(fx.ctx.workDir + "/.spiceinit"));   // nothing shared in the work folder
  std::set<std::string> folders;
  for (size_t k = 0; k < runs.size(); ++k) {
    std::set<std::string> ofRun;
    for (const auto& r : runs[k]) {
      ASSERT_TRUE(r.ok) << r.problem;
      std::string dir = fs::path(r.deck).parent_path().string();
      EXPECT_NE(fs::path(dir), fs::path(fx.ctx.workDir)) << r.deck;
      EXPECT_TRUE(fs::exists(dir + "/.spiceinit")) << dir;
      EXPECT_NE(readFile(dir + "/.spiceinit").find("set num_threads=1"), std::string::npos) << dir;
      EXPECT_TRUE(fs::exists(r.deck)) << r.deck;
      EXPECT_TRUE(fs::exists(r.deck.substr(0, r.deck.size() - 3) + ".log")) << r.deck;
      ofRun.insert(dir);
    }
    if (k == 2) {
      EXPECT_EQ(ofRun.size(), 2u) << "two workers, two sessions, two folders";
    }
    folders.insert(ofRun.begin(), ofRun.end());
  }
  EXPECT_EQ(folders.size(), 4u);   // a, b, and c's two
  // Decks released and sessions closed: the spent folders go.
  for (const auto& r : runs) releaseDecks(r, fx.ctx);
  fx.ctx.sessions = std::make_shared<SessionPool>();
  for (const auto& d : folders) EXPECT_FALSE(fs::exists(d)) << d;
}

TEST(Tools, EachToolMissingFromPathFailsWithItsNumberAndItsFix) {
  for (const char* tool : {"ngspice", "sta", "yosys", "iverilog", "magic"}) EXPECT_NO_THROW(requireTool(tool)) << tool;
  PathFirst none(test::scratchDir("tools_empty_path"), true);
  const std::vector<std::pair<std::string, std::string>> fixes = {{"ngspice", "apt-get install ngspice"},
                                                                  {"yosys", "apt-get install yosys"},
                                                                  {"iverilog", "apt-get install iverilog"},
                                                                  {"sta", "comes with the chip machine"},
                                                                  {"magic", "comes with the chip machine"}};
  for (const auto& [tool, fix] : fixes) {
    std::string what;
    EXPECT_EQ(test::errorId([&, t = tool] { requireTool(t); }, &what), 930) << tool;
    EXPECT_EQ(what.rfind(tool + " is not on PATH", 0), 0u) << what;
    EXPECT_NE(what.find(fix), std::string::npos) << what;
  }
}
