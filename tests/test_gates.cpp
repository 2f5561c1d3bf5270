// Every bound tried just past its limit: tests/cases/gates/limits.txt (hand-written) holds,
// for each bound, each side and each kind of figure it judges, a value just past the limit
// (must fail) and one just inside (must pass), routed as `check` routes its figures. No
// simulator: the bounds are judged on the numbers alone.
#include "char/levels.hpp"
#include "fit/compare.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "char/energy.hpp"
#include "verify/bounds.hpp"

#include <gtest/gtest.h>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

using namespace obleff;

namespace {

struct Row {
  int line = 0;
  std::string route, kind;
  double value = 0, reference = 0;
  std::string expect, bound;
};

std::vector<Row> readRows() {
  std::ifstream in(test::casePath("gates/limits.txt"));
  EXPECT_TRUE(in.good()) << "tests/cases/gates/limits.txt";
  std::vector<Row> rows;
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    if (trim(line).empty() || trim(line)[0] == '#') continue;
    std::istringstream f(line);
    Row r;
    r.line = n;
    f >> r.route >> r.kind >> r.value >> r.reference >> r.expect >> r.bound;
    EXPECT_FALSE(f.fail()) << "limits.txt:" << n << ": " << line;
    rows.push_back(r);
  }
  return rows;
}

// The bound a row's figure is judged by, picked as the check picks it.
const Bound* route(const Row& r) {
  if (r.route == "layer1:plain") return &layer1Bound(r.kind, "plain");
  if (r.route == "layer1:extracted") return &layer1Bound(r.kind, "extracted");
  if (r.route == "layer2:on") return &layer2Bound(r.kind, true);
  if (r.route == "layer2:off") return &layer2Bound(r.kind, false);
  if (startsWith(r.route, "bound:")) return &boundNamed(r.route.substr(6));
  ADD_FAILURE() << "limits.txt:" << r.line << ": unknown route " << r.route;
  return nullptr;
}

} // namespace

TEST(Gates, EachBoundFailsJustPastItsLimitAndPassesJustInside) {
  auto rows = readRows();
  ASSERT_GT(rows.size(), 40u);
  for (const auto& r : rows) {
    const Bound* b = route(r);
    std::string at = "limits.txt:" + std::to_string(r.line) + " " + r.route + " " + r.kind;
    ASSERT_NE(b, nullptr) << at << ": no bound picked";
    EXPECT_EQ(b->name, r.bound) << at;
    EXPECT_TRUE(b->appliesTo(figureKindOf(r.kind))) << at << ": " << b->name << " does not judge this kind";
    EXPECT_EQ(b->passes(r.value, r.reference), r.expect == "pass")
        << at << ": " << b->show(r.value) << " against " << b->text(r.reference) << " should " << r.expect;
    // The judged finding the report prints: the bound from the table, the value seen.
    Finding f = judge(*b, "x", r.value, r.reference);
    EXPECT_EQ(f.ok, r.expect == "pass") << at;
    EXPECT_NE(f.bound.find(b->text(r.reference)), std::string::npos) << at << ": " << f.bound;
    EXPECT_EQ(f.value, b->show(r.value)) << at;
  }
}

// Each bound of the table has rows for each kind it judges and each of its sides, and each
// row lies within a hair (0.5 %) of the limit: a bound added without its rows fails here.
TEST(Gates, EveryBoundSideAndKindHasARowJustEachWay) {
  auto rows = readRows();
  for (const auto& b : boundTable()) {
    for (FigureKind k : b.kinds) {
      for (int side = 0; side < 2; ++side) {
        if (side == 0 && !std::isfinite(b.low)) continue;
        if (side == 1 && !std::isfinite(b.high)) continue;
        bool failPast = false, passInside = false;
        for (const auto& r : rows) {
          if (r.bound != b.name || figureKindOf(r.kind) != k) continue;
          double limit = side == 0 ? b.lower(r.reference) : b.upper(r.reference);
          bool nearLimit = std::abs(r.value / limit - 1) <= 0.005;
          bool beyond = side == 0 ? r.value < limit : r.value > limit;
          // Two-sided: the other side's rows count only for their own side.
          if (b.twoSided() && std::abs(r.value - limit) > std::abs(r.value - (side == 0 ? b.upper(r.reference)
                                                                                         : b.lower(r.reference))))
            continue;
          if (nearLimit && beyond && r.expect == "fail") failPast = true;
          if (nearLimit && !beyond && r.expect == "pass") passInside = true;
        }
        std::string what = b.name + " " + figureKindName(k) + (side == 0 ? " lower" : " upper");
        EXPECT_TRUE(failPast) << what << ": no row just past the limit that must fail";
        EXPECT_TRUE(passInside) << what << ": no row just inside the limit that must pass";
      }
    }
  }
}

// The report's bound texts come from the table: the limit and, where a bound scales with a
// reference, what it comes to.
TEST(Gates, ReportTextsComeFromTheTable) {
  EXPECT_EQ(boundOf(BoundId::OffGrid).text(std::nullopt), "<= 5.00 %");
  EXPECT_EQ(boundOf(BoundId::ChargeRatio).text(std::nullopt), "0.850..1.400");
  Finding f = judge(boundOf(BoundId::OffGrid), "layer 2 hd off-grid cell_rise", 0.0501, 0, "hd inv_1 A_to_Y");
  EXPECT_FALSE(f.ok);
  EXPECT_EQ(f.bound, "worst <= 5.00 %");
  EXPECT_EQ(f.value, "5.01 % (hd inv_1 A_to_Y)");
  // Issue 50: the playback bound is the specification's 5 %, one figure whatever the fit's residual.
  Finding e = judge(boundOf(BoundId::EffortPlayback), "effort", 0.0501, 0.0584);
  EXPECT_FALSE(e.ok);
  EXPECT_EQ(e.bound, "worst <= 5.00 %");
  EXPECT_EQ(judge(boundOf(BoundId::EffortPlayback), "effort", 0.0499, 0.0012).bound, "worst <= 5.00 %");
  std::string md = boundTableMarkdown();
  for (const auto& b : boundTable()) EXPECT_NE(md.find("| " + b.name + " |"), std::string::npos) << b.name;
  // A figure kind no bound knows is an error, never a silent pass.
  try {
    figureKindOf("nokind");
    ADD_FAILURE() << "an unknown kind was given a bound";
  } catch (const Error& err) {
    EXPECT_EQ(err.id(), 730);
  }
  EXPECT_THROW(boundNamed("nobound"), Error);
  // Layer 1 judges raw medians: no kind has a drive divided out.
  EXPECT_THROW(figureKindOf("cell_rise/drive"), Error);
}

// Where a bound is applied outside verify, it is the table's: compare's tie band and char's
// logic level.
TEST(Gates, CompareAndCharJudgeByTheSameLimits) {
  double band = boundOf(BoundId::VerdictBand).high;
  EXPECT_EQ(verdictOf(1.0501, "hd", "hdll", band), "hd");
  EXPECT_EQ(verdictOf(1.0499, "hd", "hdll", band), "either");
  EXPECT_EQ(verdictOf(0.9501, "hd", "hdll", band), "either");
  EXPECT_EQ(verdictOf(0.9499, "hd", "hdll", band), "hdll");
  const Bound& level = boundOf(BoundId::LogicLevel);
  for (double off : {0.0999, 0.1001}) {
    double vdd = 0.2, rail = vdd, resting = rail - off * vdd;
    EXPECT_EQ(holdsLogicLevel(resting, rail, vdd), level.passes(offRail(resting, rail, vdd))) << off;
  }
}

// docs/check.md carries the table as the code has it (`obleff check --list-bounds`).
TEST(Gates, DocsCarryTheCodesTable) {
  std::string doc = readFile(std::string(OBLEFF_SOURCE_DIR) + "/docs/check.md");
  std::string table = boundTableMarkdown();
  EXPECT_NE(doc.find(table), std::string::npos)
      << "docs/check.md's Bounds section differs from the code's table; replace it with `obleff check "
         "--list-bounds`:\n" << table;
}

// The DC acceptance of a leakage point (char/energy.hpp): supply and ground currents within
// 5 % of each other, either side of the limit, and the false solution it was made for.
TEST(Gates, DcSolutionBalancesItsCurrentsWithinItsLimit) {
  const double i = 1e-12, k = kDcCurrentBalance, f = 1e-16;   // far above the floor
  EXPECT_TRUE(isDcSolution(i, i, f));
  EXPECT_TRUE(isDcSolution(i, i * (1 - 0.995 * k), f));    // just inside, ground below
  EXPECT_FALSE(isDcSolution(i, i * (1 - 1.005 * k), f));   // just past
  EXPECT_TRUE(isDcSolution(i * (1 - 0.995 * k), i, f));    // just inside, supply below
  EXPECT_FALSE(isDcSolution(i * (1 - 1.005 * k), i, f));   // just past
  EXPECT_FALSE(isDcSolution(1.63102e-12, 3.57404e-12, f)); // hd nor2_4 extracted, 0.20 V, transient-op fallback
  EXPECT_TRUE(isDcSolution(7.2364e-15, 7.2586e-15, f));    // the same point converged
  // Below abstol nothing is resolved: the floor, either side of it.
  EXPECT_TRUE(isDcSolution(1.047e-16, 9.726e-17, f));      // hd nand3_1 extracted, -40 C, 0.12 V (abstol 1e-16)
  EXPECT_TRUE(isDcSolution(0.995 * f, 0, f));
  EXPECT_FALSE(isDcSolution(1.005 * f / (1 - kDcCurrentBalance), 0, f));
}

// The floor follows the chosen shunts: abstol, or the doubles' rounding at that VDD if more.
TEST(Gates, DcFloorIsTheChosenAbstolOrTheRoundingAtThatSupply) {
  Shunts warm;   // 1e-16 A: the rounding at 1.8 V (9e-17 A) is below it
  EXPECT_EQ(warm.dcFloor(1.8), 1e-16);
  Shunts cold{1e-23, 1e-23};
  EXPECT_DOUBLE_EQ(cold.dcFloor(0.35), kRoundingPerVolt * 0.35);
  EXPECT_TRUE(isDcSolution(0.995 * cold.dcFloor(0.35), 0, cold.dcFloor(0.35)));
  EXPECT_FALSE(isDcSolution(1.005 * cold.dcFloor(0.35) / (1 - kDcCurrentBalance), 0, cold.dcFloor(0.35)));
}
