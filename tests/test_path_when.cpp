// Issue 49 against ngspice: chains through each sensitising state of hd o21ai_2's B1 (A1 and A2
// tied to the state), timed by OpenSTA from tables char writes and by one ngspice run of the
// same chain, as the landing check times them for a sample that holds such an input (its own
// sample holds none: UNMET.md U40). At 1.8 V, on a fixed 8 x 8 grid, so that it runs in
// ctest; the minimum-energy corner's figures are in the README ("Reading the Liberty with
// OpenSTA").
#include "char/characterize.hpp"
#include "char/char_store.hpp"
#include "char/waveform.hpp"
#include "kit/liberty_ast.hpp"
#include "kit/twins.hpp"
#include "char/grid.hpp"
#include "kit/function.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"
#include "verify/path_check.hpp"

#include <gtest/gtest.h>
#include <cmath>
#include <cstdio>
#include <set>

using namespace obleff;

TEST(PathCheck, AChainThroughEachStateIsTimedWithinThePathBound) {
  test::SimFixture fx("path_when");
  const CellLibrary& hd = test::kit().library("hd");
  const std::string inv = hd.fullCellName("inv_1"), o21 = hd.fullCellName("o21ai_2");
  Corner corner;
  corner.vdd = 1.8;
  corner.thresholds = libraryThresholds(hd);
  corner.waveform = measureDriverWaveform(libraryNetlist(hd).cell(inv), corner, fx.ctx);
  CharOptions opt;
  opt.grid.fixedSlews = geometricAxis(6e-12, 1.5e-9, 8);
  opt.grid.fixedLoads = geometricAxis(0.1e-15, 50e-15, 8);
  std::string cells;
  std::set<std::string> templates;   // each cell's lines, merged as char merges them
  for (const auto& name : {inv, o21}) {
    LibertyCell c = characterizeCell(hd, libraryNetlist(hd).cell(name), corner, opt, 50e-15, fx.ctx, nullptr);
    for (const auto& line : split(writeTableTemplates(c), '\n'))
      if (!line.empty()) templates.insert(line + "\n");
    cells += writeLibertyCell(c);
  }
  const std::string dir = test::scratchDir("path_when");
  const std::string lib = dir + "/when.lib";
  std::string header = writeLibertyHeader(headerModel("obleff_path_when", corner, "test"));
  for (const auto& t : templates) header += t;
  writeFileAtomic(lib, header + cells + writeLibertyFooter());
  LibertyLibrary model = libraryModel(readLibertyFile(lib).library, lib);
  auto chains = stateChains(hd, {inv, o21});
  ASSERT_EQ(chains.size(), 3u);
  const Bound& path = boundOf(BoundId::Path);
  std::map<std::string, TimedPath> timed;
  for (size_t k = 0; k < chains.size(); ++k) {
    const StateChain& c = chains[k];
    SCOPED_TRACE(c.arc);
    TimedPath t = timePath(hd, lib, model, corner, c.stages, c.spec, dir + "/chain" + std::to_string(k + 1), fx.ctx);
    ASSERT_TRUE(t.staComplaints.empty()) << t.staComplaints.front() << "\n" << t.staLog;
    std::printf("%s: OpenSTA %.5g / %.5g s (on its own %.5g / %.5g s), ngspice %.5g / %.5g s: %+.2f %% / %+.2f %% "
                "(on its own %+.2f %% / %+.2f %%), %d edges disabled\n", t.description.c_str(), t.staRise, t.staFall,
                t.plainRise, t.plainFall, t.spiceRise, t.spiceFall, 100 * (t.staRise / t.spiceRise - 1),
                100 * (t.staFall / t.spiceFall - 1), 100 * (t.plainRise / t.spiceRise - 1),
                100 * (t.plainFall / t.spiceFall - 1), t.whenDisabled);
    EXPECT_TRUE(path.passes(std::abs(t.staRise / t.spiceRise - 1))) << t.staRise << " against " << t.spiceRise;
    EXPECT_TRUE(path.passes(std::abs(t.staFall / t.spiceFall - 1))) << t.staFall << " against " << t.spiceFall;
    // Both o21ai_2 stages had their other two states' groups disabled.
    EXPECT_GE(t.whenDisabled, 2 * c.otherStates) << t.staLog;
    timed[c.arc] = t;
  }
  // OpenSTA on its own hands on the slowest state's slew: the chain through the fastest state
  // (B1's pull-down in series with two parallel ones, A1&A2) comes out slower on its own than
  // read with the Tcl, most for the input's fall (the first o21ai_2's output falls and every
  // later stage follows its slew), and the slowest state (A1&!A2) the same either way. A Tcl
  // that disabled nothing fails here, one that disabled the tied state's groups above.
  const TimedPath& fast = timed.at("B1 when A1&A2");
  const TimedPath& slow = timed.at("B1 when A1&!A2");
  EXPECT_GT(fast.plainFall, fast.staFall * 1.001) << fast.staLog;
  EXPECT_GE(fast.plainRise, fast.staRise) << fast.staLog;
  EXPECT_LT(std::abs(fast.staFall / fast.spiceFall - 1), std::abs(fast.plainFall / fast.spiceFall - 1)) << fast.staLog;
  EXPECT_NEAR(slow.plainRise / slow.staRise, 1, 1e-6) << slow.staLog;
  EXPECT_NEAR(slow.plainFall / slow.staFall, 1, 1e-6) << slow.staLog;
}
