// The shell scripts of scripts/: UNMET.md's table, the skipped-test gate of the test run, the
// release's refusal while anything is unmet, and setup's check of what the machine provides.
#include "support.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sys/wait.h>

namespace fs = std::filesystem;
using obleff::test::casePath;
using obleff::test::scratchDir;

namespace {

const std::string kScripts = std::string(OBLEFF_SOURCE_DIR) + "/scripts/";

std::string q(const std::string& s) { return "'" + s + "'"; }

// Runs a shell command; returns its exit status, stdout and stderr together in *out.
int sh(const std::string& cmd, std::string* out) {
  FILE* p = ::popen((cmd + " 2>&1").c_str(), "r");
  std::array<char, 4096> buf;
  size_t n;
  std::string s;
  while ((n = std::fread(buf.data(), 1, buf.size(), p)) > 0) s.append(buf.data(), n);
  int st = ::pclose(p);
  *out = s;
  return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}

int unmet(const std::string& args, std::string* out) { return sh(kScripts + "unmet.sh " + args, out); }

std::string unmetCase(const std::string& f) { return casePath("unmet/" + f); }

// A throwaway git repository holding the release scripts and `unmetFixture` as its UNMET.md,
// so that a release that went wrong could only ever tag or write there.
std::string releaseRepo(const std::string& name, const std::string& unmetFixture) {
  std::string d = scratchDir(name) + "/repo";
  fs::remove_all(d);
  fs::create_directories(d + "/scripts");
  for (const char* s : {"release.sh", "unmet.sh"})
    fs::copy_file(kScripts + s, d + "/scripts/" + s);
  fs::copy_file(unmetCase(unmetFixture), d + "/UNMET.md");
  std::string out;
  int rc = sh("cd " + q(d) + " && git init -q && git add -A && "
              "git -c user.name=obleff -c user.email=obleff@localhost commit -q -m fixture", &out);
  EXPECT_EQ(rc, 0) << out;
  return d;
}

}  // namespace

TEST(Scripts, UnmetRowsCountsZeroOneAndThreeRows) {
  std::string out;
  for (auto [file, rows] : {std::pair{"unmet_0.md", "0\n"}, {"unmet_1.md", "1\n"}, {"unmet_3.md", "3\n"}}) {
    EXPECT_EQ(unmet("rows " + q(unmetCase(file)), &out), 0) << file << "\n" << out;
    EXPECT_EQ(out, rows) << file;
  }
}

TEST(Scripts, UnmetRowsFailsOnAFileWithoutTheTable) {
  std::string out;
  EXPECT_NE(unmet("rows " + q(casePath("cells.txt")), &out), 0) << out;
  EXPECT_NE(out.find("cells.txt has no table with the header | id | what | bound"), std::string::npos) << out;
  EXPECT_NE(unmet("rows /nonexistent/UNMET.md", &out), 0) << out;
  EXPECT_NE(out.find("/nonexistent/UNMET.md"), std::string::npos) << out;
}

TEST(Scripts, UnmetPrintShowsTheFileUnderATitle) {
  std::string out;
  ASSERT_EQ(unmet("print " + q(unmetCase("unmet_3.md")), &out), 0) << out;
  EXPECT_EQ(out.rfind("==== UNMET.md (" + unmetCase("unmet_3.md") + "): 3 rows not met yet ====\n", 0), 0u) << out;
  EXPECT_NE(out.find("| U3 | `Compare.FlipTemperatureIsFound` |"), std::string::npos) << out;
}

TEST(Scripts, SkipsFailsNamingASkippedTestNotListed) {
  std::string out;
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_skipped.txt")) + " " + q(unmetCase("unmet_0.md")), &out), 1) << out;
  EXPECT_NE(out.find("Error 914: Extraction.HdllCellsMatchTheirLayout was not run (ctest: Skipped)"), std::string::npos)
      << out;
}

TEST(Scripts, SkipsPassesWhenTheSkippedTestIsListed) {
  std::string out;
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_skipped.txt")) + " " + q(unmetCase("unmet_1.md")), &out), 0) << out;
  EXPECT_NE(out.find("Extraction.HdllCellsMatchTheirLayout (ctest: Skipped) is listed"), std::string::npos) << out;
}

TEST(Scripts, SkipsFailsNamingADisabledTestNotListed) {
  std::string out;
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_disabled.txt")) + " " + q(unmetCase("unmet_1.md")), &out), 1) << out;
  EXPECT_NE(out.find("Error 914: Effort.HeldOutPlaybackMatches was not run (ctest: Not Run (Disabled))"),
            std::string::npos) << out;
  // unmet_3.md names the test in a why cell and below its table: neither lists it.
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_disabled.txt")) + " " + q(unmetCase("unmet_3.md")), &out), 1) << out;
  EXPECT_NE(out.find("Effort.HeldOutPlaybackMatches"), std::string::npos) << out;
}

TEST(Scripts, SkipsPassesWhenNoTestWasSkipped) {
  std::string out;
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_clean.txt")) + " " + q(unmetCase("unmet_0.md")), &out), 0) << out;
  EXPECT_NE(out.find("unmet: no test was skipped or disabled"), std::string::npos) << out;
}

TEST(Scripts, SkipsMatchesWholeTestNamesAndTheSourcesDisabledName) {
  std::string out;
  // A row for ...LayoutAtMep does not list ...Layout.
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_skipped.txt")) + " " + q(unmetCase("unmet_names.md")), &out), 1) << out;
  EXPECT_NE(out.find("Error 914: Extraction.HdllCellsMatchTheirLayout was not run"), std::string::npos) << out;
  // ctest names Effort.DISABLED_HeldOutPlaybackMatches without its prefix; a row may name either.
  EXPECT_EQ(unmet("skips " + q(unmetCase("ctest_disabled.txt")) + " " + q(unmetCase("unmet_names.md")), &out), 0) << out;
  EXPECT_NE(out.find("Effort.HeldOutPlaybackMatches (ctest: Not Run (Disabled)) is listed"), std::string::npos) << out;
}

// The fixtures above copy ctest's lines; this proves them on the ctest and GoogleTest installed:
// a throwaway project with one GTEST_SKIP() test and one DISABLED_ test.
TEST(Scripts, SkipsCatchesWhatThisCtestPrintsForASkippedAndADisabledTest) {
  std::string d = scratchDir("ctest_formats");
  {
    std::ofstream(d + "/CMakeLists.txt") << "cmake_minimum_required(VERSION 3.20)\nproject(formats CXX)\n"
                                            "enable_testing()\nfind_package(GTest REQUIRED)\n"
                                            "add_executable(t t.cpp)\ntarget_link_libraries(t PRIVATE GTest::gtest_main)\n"
                                            "include(GoogleTest)\ngtest_discover_tests(t)\n";
    std::ofstream(d + "/t.cpp") << "#include <gtest/gtest.h>\n"
                                   "TEST(Formats, Runs) { EXPECT_EQ(1, 1); }\n"
                                   "TEST(Formats, IsSkipped) { GTEST_SKIP() << \"not here\"; }\n"
                                   "TEST(Formats, DISABLED_IsDisabled) { EXPECT_EQ(1, 1); }\n";
  }
  std::string out;
  ASSERT_EQ(sh("cd " + q(d) + " && cmake -S . -B b >/dev/null && cmake --build b >/dev/null && "
               "ctest --test-dir b > ctest.log", &out), 0) << out;
  EXPECT_EQ(unmet("skips " + q(d + "/ctest.log") + " " + q(unmetCase("unmet_0.md")), &out), 1) << out;
  EXPECT_NE(out.find("Formats.IsSkipped was not run (ctest: Skipped)"), std::string::npos) << out;
  EXPECT_NE(out.find("Formats.IsDisabled was not run (ctest: Not Run (Disabled))"), std::string::npos) << out;
  EXPECT_NE(out.find("2 of 2 skipped or disabled tests are not listed"), std::string::npos) << out;
}

TEST(Scripts, ReleaseRefusesWhileUnmetHoldsARow) {
  std::string repo = releaseRepo("release_row", "unmet_1.md");
  std::string out;
  EXPECT_NE(sh(q(repo + "/scripts/release.sh") + " --version 0.0.1 --dry-run", &out), 0) << out;
  EXPECT_NE(out.find("Error 925: " + repo + "/UNMET.md holds 1 row"), std::string::npos) << out;
  EXPECT_NE(sh(q(repo + "/scripts/release.sh") + " --version 0.0.1 --unmet " + q(unmetCase("unmet_3.md")) + " --dry-run",
               &out), 0) << out;
  EXPECT_NE(out.find(unmetCase("unmet_3.md") + " holds 3 rows"), std::string::npos) << out;
  // Refused without --dry-run too, before anything is made.
  EXPECT_NE(sh(q(repo + "/scripts/release.sh") + " --version 0.0.1", &out), 0) << out;
  EXPECT_NE(out.find("holds 1 row"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(repo + "/dist"));
  ASSERT_EQ(sh("git -C " + q(repo) + " tag -l", &out), 0) << out;
  EXPECT_EQ(out, "");
}

TEST(Scripts, ReleaseDryRunPassesWithNoRowAndCreatesNothing) {
  std::string repo = releaseRepo("release_norow", "unmet_0.md");
  std::string out;
  ASSERT_EQ(sh(q(repo + "/scripts/release.sh") + " --version 0.0.1 --dry-run", &out), 0) << out;
  EXPECT_NE(out.find("would tag v0.0.1 at "), std::string::npos) << out;
  EXPECT_NE(out.find("dist/obleff-0.0.1.tar.gz"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(repo + "/dist"));
  ASSERT_EQ(sh("git -C " + q(repo) + " tag -l", &out), 0) << out;
  EXPECT_EQ(out, "");
  ASSERT_EQ(sh("git -C " + q(repo) + " status --porcelain", &out), 0) << out;
  EXPECT_EQ(out, "");
}

TEST(Scripts, ReleaseNeedsAPlainVersion) {
  std::string repo = releaseRepo("release_version", "unmet_0.md");
  std::string out;
  EXPECT_NE(sh(q(repo + "/scripts/release.sh") + " --dry-run", &out), 0) << out;
  EXPECT_NE(out.find("Error 922: --version is required"), std::string::npos) << out;
  EXPECT_NE(sh(q(repo + "/scripts/release.sh") + " --version v1.0 --dry-run", &out), 0) << out;
  EXPECT_NE(out.find("'v1.0' is not a version"), std::string::npos) << out;
}

// The join of scripts/layer1_models.sh alone (no simulation): four made-up layer1.csv, one per
// device choice, into one page written whole.
TEST(Scripts, Layer1ModelsJoinsFourRunsIntoOnePage) {
  std::string md = scratchDir("layer1_models") + "/layer1_models.md", out;
  std::string script = "env OBLEFF=" + q(OBLEFF_BINARY) + " " + kScripts + "layer1_models.sh";
  std::string csvs;
  for (const char* f : {"combined.csv", "combined_nostress.csv", "binned.csv", "binned_nostress.csv"})
    csvs += " " + q(casePath(std::string("layer1/") + f));
  ASSERT_EQ(sh(script + " --join " + q(md) + csvs, &out), 0) << out;
  EXPECT_NE(out.find("layer1_models: " + md + " from 4 runs"), std::string::npos) << out;
  std::string page = obleff::readFile(md);
  EXPECT_EQ(page.rfind("# Layer 1 by device choice\n", 0), 0u) << page;
  EXPECT_NE(page.find("| corner | kind | bound | combined, stress | combined, no stress | binned, stress | binned, no "
                      "stress |"), std::string::npos) << page;
  EXPECT_NE(page.find("| tt_025C_1v80 | cell_rise | 10.00 % | 20.08 % (70.04 %) unmet U1 |"), std::string::npos) << page;
  EXPECT_NE(page.find("| tt_025C_1v80 | pull-up | 1.300 (1.440) | 1.350 (1.500) |"), std::string::npos) << page;
  // A CSV that cannot be read, or one obleff refuses: an error, and the page left as it was.
  EXPECT_EQ(sh(script + " --join " + q(md) + " /nonexistent/layer1.csv", &out), 2) << out;
  EXPECT_NE(out.find("Error 932: /nonexistent/layer1.csv cannot be read"), std::string::npos) << out;
  EXPECT_EQ(sh(script + " --join " + q(md) + " " + q(casePath("layer1/bad_number.csv")), &out), 2) << out;
  EXPECT_NE(out.find("Error 933:"), std::string::npos) << out;
  EXPECT_EQ(obleff::readFile(md), page);
  EXPECT_EQ(sh(script + " --join " + q(md), &out), 2) << out;
  EXPECT_NE(out.find("Error 931:"), std::string::npos) << out;
  EXPECT_EQ(sh(script + " --bogus", &out), 2) << out;
  EXPECT_NE(out.find("Error 930: unknown argument '--bogus'"), std::string::npos) << out;
}

// The runs themselves, through a stand-in for obleff that records its arguments and writes the
// made-up CSV of the device choice it was given (the join goes to the real binary): one check
// per choice, each into its own folder, one cache; a run whose checks fail still counts.
TEST(Scripts, Layer1ModelsRunsCheckOncePerDeviceChoice) {
  std::string d = scratchDir("layer1_models_runs"), out;
  std::ofstream(d + "/obleff") << "#!/usr/bin/env bash\n"
                                  "[ \"$2\" = --join-layer1 ] && exec " << q(OBLEFF_BINARY) << " \"$@\"\n"
                                  "echo \"$@\" >> " << q(d + "/args.log") << "\n"
                                  "f=combined; o=\n"
                                  "while [ $# -gt 0 ]; do case $1 in --out) o=$2; shift ;; --models) f=$2; shift ;;\n"
                                  "  --no-stress) f=${f}_nostress ;; esac; shift; done\n"
                                  "mkdir -p \"$o\" && cp " << q(casePath("layer1")) << "/$f.csv \"$o/layer1.csv\"\n"
                                  "echo 'check: 1 passed, 0 unmet, 0 failed'\n"
                                  "[ $f != binned ]\n";
  fs::permissions(d + "/obleff", fs::perms::owner_all);
  ASSERT_EQ(sh("env OBLEFF=" + q(d + "/obleff") + " " + kScripts + "layer1_models.sh --out " + q(d + "/out") +
               " --cache " + q(d + "/cache") + " --jobs 3 --md " + q(d + "/page.md"), &out), 0) << out;
  std::string args = obleff::readFile(d + "/args.log");
  const std::string common = "check --libs hd,hdll --layers 1 --shipped tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95 "
                             "--shipped-netlists plain,extracted --models ";
  for (const char* choice : {"combined --out", "combined --no-stress --out", "binned --out", "binned --no-stress --out"})
    EXPECT_NE(args.find(common + choice), std::string::npos) << choice << "\n" << args;
  EXPECT_NE(args.find("--out " + d + "/out/binned_nostress --cache " + d + "/cache --jobs 3\n"), std::string::npos) << args;
  EXPECT_NE(out.find("check (binned) exit 1"), std::string::npos) << out;
  EXPECT_NE(obleff::readFile(d + "/page.md").find("| 8.00 % (40.00 %) | 15.00 % (45.00 %) |"), std::string::npos);
}

TEST(Scripts, SetupNamesTheMissingKitUnderAnEmptyPdkRoot) {
  std::string empty = scratchDir("setup_empty_pdk");
  std::string out;
  // --check-only: the machine's checks alone, never apt or the build (ctest runs this in parallel).
  EXPECT_EQ(sh("env PDK_ROOT=" + q(empty) + " " + kScripts + "setup.sh --check-only", &out), 1) << out;
  EXPECT_NE(out.find("Error 904: the sky130A kit is incomplete: " + empty +
                     "/sky130A/libs.tech/combined/sky130.lib.spice is missing"), std::string::npos) << out;
  EXPECT_NE(out.find(empty + "/sky130_fd_sc_hdll is missing"), std::string::npos) << out;
  EXPECT_NE(out.find("it comes with the chip machine"), std::string::npos) << out;
  EXPECT_EQ(sh("env -u PDK_ROOT " + kScripts + "setup.sh --check-only", &out), 1) << out;
  EXPECT_NE(out.find("Error 903: PDK_ROOT is not set"), std::string::npos) << out;
}

TEST(Scripts, SetupFindsStaMagicAndTheKitOnThisMachine) {
  std::string out;
  EXPECT_EQ(sh(kScripts + "setup.sh --check-only", &out), 0) << out;
  EXPECT_NE(out.find("setup: sta, magic and the sky130A kit at "), std::string::npos) << out;
}

namespace {

// The runner's fixed list, read from the script itself (the `faults=(...)` array).
std::vector<std::string> faultList() {
  std::string s = obleff::readFile(kScripts + "faults.sh");
  auto a = s.find("faults=("), b = s.find(')', a);
  std::vector<std::string> out;
  for (const auto& t : obleff::splitWhitespace(s.substr(a + 8, b - a - 8))) out.push_back(t);
  return out;
}

// A copy of scripts/faults.sh and the fault patches in a folder of its own, one patch altered.
std::string faultsCopy(const std::string& name, const std::string& patch, const std::string& text) {
  std::string d = scratchDir(name);
  fs::create_directories(d + "/scripts");
  fs::create_directories(d + "/tests/faults");
  fs::copy_file(kScripts + "faults.sh", d + "/scripts/faults.sh", fs::copy_options::overwrite_existing);
  for (const auto& f : faultList())
    fs::copy_file(std::string(OBLEFF_SOURCE_DIR) + "/tests/faults/" + f + ".patch", d + "/tests/faults/" + f + ".patch",
                  fs::copy_options::overwrite_existing);
  std::string p = d + "/tests/faults/" + patch + ".patch";
  if (text.empty()) fs::remove(p);
  else std::ofstream(p) << text;
  return d;
}

} // namespace

// The fixed list of the specification, each patch present, saying on its first line that it is
// a deliberate test bug, naming its layers and the rows that must catch it, and applying to the
// sources as they stand (git apply --check: nothing is changed).
TEST(Faults, TheEightPatchesApplyAndSayWhatMustCatchThem) {
  auto list = faultList();
  EXPECT_EQ(list, (std::vector<std::string>{"rise_fall_swapped", "unit_off_by_1000", "timing_sense_flipped",
                                            "length_doubled", "cin_of_hdll_from_hd_twin", "energy_integral_half_cycle",
                                            "stress_dropped", "max_capacitance_time_unit"}));
  for (const auto& f : list) {
    std::string p = std::string(OBLEFF_SOURCE_DIR) + "/tests/faults/" + f + ".patch";
    std::string text = obleff::readFile(p);
    EXPECT_EQ(text.rfind("Deliberate test bug", 0), 0u) << p;
    EXPECT_NE(text.find("\nCheck: --layers "), std::string::npos) << p;
    EXPECT_NE(text.find("\nExpect: ^"), std::string::npos) << p;
    EXPECT_NE(text.find("\nCaught by: "), std::string::npos) << p;
    std::string out;
    EXPECT_EQ(sh("cd " + q(OBLEFF_SOURCE_DIR) + " && git apply --check " + q(p), &out), 0) << f << ": " << out;
  }
}

// The runner refuses a list it cannot run before it builds anything: a missing patch, one that
// does not say it is a deliberate test bug, one without the rows that must catch it.
TEST(Faults, TheRunnerFailsOnAMissingOrGarbledPatchBeforeItBuilds) {
  const std::string good = obleff::readFile(std::string(OBLEFF_SOURCE_DIR) + "/tests/faults/rise_fall_swapped.patch");
  std::string noExpect, out;
  for (const auto& line : obleff::split(good, '\n'))
    if (line.rfind("Expect: ", 0) != 0) noExpect += line + "\n";
  for (auto [name, text, id] : {std::tuple{"faults_missing", std::string(), "961"},
                                {"faults_unsaid", "A patch\n" + good, "962"},
                                {"faults_no_expect", noExpect, "963"}}) {
    std::string d = faultsCopy(name, "rise_fall_swapped", text);
    EXPECT_EQ(sh("bash " + q(d + "/scripts/faults.sh") + " " + q(d + "/cache") + " " + q(d + "/out"), &out), 1) << out;
    EXPECT_NE(out.find(std::string("Error ") + id + ":"), std::string::npos) << name << ": " << out;
    EXPECT_NE(out.find("rise_fall_swapped"), std::string::npos) << out;
    EXPECT_EQ(out.find("building a copy"), std::string::npos) << out;
  }
}

TEST(Scripts, UnmetRefusesAGarbledRowNamingItsLine) {
  // unmet_garbled.md is unmet_3.md with one pipe lost in row U2 (line 10): an error, not 2 rows.
  std::string out;
  for (const std::string& args : {"rows " + q(unmetCase("unmet_garbled.md")), "print " + q(unmetCase("unmet_garbled.md")),
                                   "skips " + q(unmetCase("ctest_clean.txt")) + " " + q(unmetCase("unmet_garbled.md"))}) {
    EXPECT_NE(unmet(args, &out), 0) << args << "\n" << out;
    EXPECT_NE(out.find("Error 935: " + unmetCase("unmet_garbled.md") + ":10: a row of the UNMET table that does not parse"),
              std::string::npos) << args << "\n" << out;
  }
}

TEST(Scripts, TestShFailsWhenCtestFindsNoTest) {
  // The ctest line of scripts/test.sh, run on a folder that holds no test: a run of nothing fails.
  std::string line;
  for (const auto& l : obleff::split(obleff::readFile(kScripts + "test.sh"), '\n'))
    if (l.rfind("ctest ", 0) == 0) line = l;
  ASSERT_NE(line.find("--no-tests=error"), std::string::npos) << line;
  const std::string empty = scratchDir("ctest_no_tests");
  std::string cmd = line.substr(0, line.find(" 2>&1 | tee"));
  cmd.replace(cmd.find("--test-dir build"), 16, "--test-dir " + q(empty));
  std::string out;
  EXPECT_NE(sh("cd " + q(empty) + " && " + cmd, &out), 0) << cmd << "\n" << out;
  EXPECT_NE(out.find("No tests were found"), std::string::npos) << out;
}

namespace {
// A case folder as scripts/cases.sh reads one: <dir>/<name>/run.sh exiting with `rc`.
void writeCase(const std::string& dir, const std::string& name, int rc) {
  fs::create_directories(dir + "/" + name);
  std::ofstream(dir + "/" + name + "/run.sh") << "#!/usr/bin/env bash\necho \"case " << name << " ran\"\nexit " << rc << "\n";
  std::ofstream(dir + "/" + name + "/README.md") << "# " << name << "\n";
}
int cases(const std::string& committed, const std::string& shared, std::string* out) {
  return sh("OBLEFF_CASES=" + q(committed) + " OBLEFF_SHARED_CASES=" + q(shared) + " " + kScripts + "cases.sh", out);
}
}  // namespace

// The cases the issues named run from their committed copies and are counted; one that fails
// fails the run, naming it (issue 42: `.ci/run` must run ../shared/cases/c-mep-range).
TEST(Scripts, CasesRunsEveryCommittedCaseAndFailsOnOneThatFails) {
  std::string d = scratchDir("cases_run"), out;
  fs::remove_all(d);
  writeCase(d + "/mine", "good", 0);
  writeCase(d + "/shared", "good", 0);
  EXPECT_EQ(cases(d + "/mine", d + "/shared", &out), 0) << out;
  EXPECT_NE(out.find("case good ran"), std::string::npos) << out;
  EXPECT_NE(out.find("cases: 1 of 1 passed"), std::string::npos) << out;
  writeCase(d + "/mine", "bad", 3);
  writeCase(d + "/shared", "bad", 3);
  EXPECT_NE(cases(d + "/mine", d + "/shared", &out), 0) << out;
  EXPECT_NE(out.find("cases: 1 of 2 passed (failed: bad)"), std::string::npos) << out;
}

// A committed copy that differs from the shared case, or a shared case with no copy, stops the
// run before any case runs; an empty or missing case folder is an error, never a pass.
TEST(Scripts, CasesStopsOnACopyUnlikeTheSharedCaseOrNone) {
  std::string d = scratchDir("cases_copy"), out;
  fs::remove_all(d);
  writeCase(d + "/mine", "one", 0);
  writeCase(d + "/shared", "one", 0);
  std::ofstream(d + "/shared/one/run.sh", std::ios::app) << "# changed\n";
  EXPECT_NE(cases(d + "/mine", d + "/shared", &out), 0) << out;
  EXPECT_NE(out.find("Error 973"), std::string::npos) << out;
  EXPECT_EQ(out.find("case one ran"), std::string::npos) << out;
  writeCase(d + "/shared", "one", 0);
  writeCase(d + "/shared", "two", 0);
  EXPECT_NE(cases(d + "/mine", d + "/shared", &out), 0) << out;
  EXPECT_NE(out.find("Error 972: shared case two"), std::string::npos) << out;
  EXPECT_NE(cases(d + "/none", d + "/shared", &out), 0) << out;
  EXPECT_NE(out.find("Error 970"), std::string::npos) << out;
  fs::create_directories(d + "/empty");
  EXPECT_NE(cases(d + "/empty", d + "/empty", &out), 0) << out;
  EXPECT_NE(out.find("Error 970"), std::string::npos) << out;
}

// The project's committed copies are the shared cases as they stand, where those are reachable.
TEST(Scripts, TheCommittedCasesEqualTheSharedOnes) {
  // Beside this checkout, or beside the repository it was cloned from (as scripts/cases.sh looks).
  std::string shared = std::string(OBLEFF_SOURCE_DIR) + "/../shared/cases", origin;
  if (!fs::exists(shared) && sh("git -C " + q(OBLEFF_SOURCE_DIR) + " config --get remote.origin.url", &origin) == 0)
    shared = obleff::trim(origin) + "/../shared/cases";
  if (!fs::exists(shared)) {
    // A clean clone has no ../shared: the copies are what it has (scripts/cases.sh says so).
    EXPECT_TRUE(fs::exists(std::string(OBLEFF_SOURCE_DIR) + "/tests/fixtures/cases/c-mep-range/run.sh"));
    return;
  }
  for (const auto& c : fs::directory_iterator(shared))
    for (const auto& f : fs::directory_iterator(c.path())) {
      std::string mine = std::string(OBLEFF_SOURCE_DIR) + "/tests/fixtures/cases/" + c.path().filename().string() + "/" +
                         f.path().filename().string();
      ASSERT_TRUE(fs::exists(mine)) << mine;
      EXPECT_EQ(obleff::readFile(mine), obleff::readFile(f.path().string())) << mine;
    }
}
