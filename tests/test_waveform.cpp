// The input edge every arc is characterised with (issue 45): its arithmetic on hand-written
// shapes (no simulator), and on real runs a chain of twelve inverters at fan-out 4 timed by
// OpenSTA from tables of the driver's edge against one ngspice run of the chain.
#include "char/characterize.hpp"
#include "char/char_store.hpp"
#include "char/grid.hpp"
#include "char/waveform.hpp"
#include "kit/liberty_ast.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "verify/bounds.hpp"
#include "verify/path_check.hpp"

#include <gtest/gtest.h>
#include <cmath>

using namespace obleff;

namespace {

// hdll's thresholds: delays at 50 %, slews 20-80 % with a derate of 0.75.
Corner hdllLike() {
  Corner c;
  c.vdd = 1.8;
  c.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.75};
  return c;
}

// A gate-like edge: slow tails, steeper in its middle; rise and fall unlike each other.
DriverWaveform handWritten() {
  DriverWaveform w;
  for (double f : waveformFractions()) {
    auto tau = [&](double k) {   // time at swing fraction f of a logistic edge, 0 at 20 %, 1 at 80 %
      auto at = [&](double x) { return std::log(x / (1 - x)) / k; };
      return (at(f) - at(0.2)) / (at(0.8) - at(0.2));
    };
    w.rise.push_back(tau(1.0));
    double t = tau(1.0);
    w.fall.push_back(t + 0.2 * t * (1 - t));   // 0 and 1 at the thresholds too, bent between
  }
  return w;
}

} // namespace

// Without a measured waveform a corner drives the linear ramp every deck drove before.
TEST(Waveform, ACornerWithoutOneDrivesTheLinearRamp) {
  Corner c = hdllLike();
  InputEdge e = inputEdgeOf(1e-9, c);
  EXPECT_DOUBLE_EQ(e.full, 1e-9 * 0.75 / 0.6);
  for (double f : {0.0, 0.2, 0.5, 0.8, 1.0}) {
    EXPECT_DOUBLE_EQ(e.crossing(true, f), f * e.full);
    EXPECT_DOUBLE_EQ(e.crossing(false, f), f * e.full);
  }
  EXPECT_EQ(inputPwl(c), rampPwl());
  EXPECT_EQ(inputShapeParams(c), "");
  EXPECT_EQ(inputShapeFor(c, true), "");
}

// With one, the library slew times the derate is exactly the time between the slew thresholds
// of either edge, each edge moves forward with its swing, both start at t1, the longer ends at
// `full`, and the deck text names every breakpoint once.
TEST(Waveform, TheSlewIsTheTimeBetweenTheSlewThresholdsOfEitherEdge) {
  Corner c = hdllLike();
  c.waveform = handWritten();
  for (double slew : {6e-12, 1e-9, 0.05}) {
    InputEdge e = inputEdgeOf(slew, c);
    EXPECT_NEAR(e.crossing(true, 0.8) - e.crossing(true, 0.2), slew * 0.75, 1e-12 * slew);
    EXPECT_NEAR(e.crossing(false, 0.8) - e.crossing(false, 0.2), slew * 0.75, 1e-12 * slew);
    EXPECT_DOUBLE_EQ(e.crossing(true, 0), 0);
    EXPECT_DOUBLE_EQ(std::max(e.riseEnd, e.fallEnd), 1);
    EXPECT_NEAR(e.crossing(true, 1), e.riseEnd * e.full, 1e-12 * e.full);
    double last = -1;
    for (double f = 0; f <= 1.0001; f += 0.01) {
      EXPECT_GT(e.crossing(true, f), last) << f;
      last = e.crossing(true, f);
    }
    // The logistic edge is steeper in its middle than the linear ramp of the same slew.
    EXPECT_GT(e.full, slew * 0.75 / 0.6);
  }
  const size_t n = waveformFractions().size();
  std::string pwl = inputPwl(c), params = inputShapeParams(c), rise = inputShapeFor(c, true);
  EXPECT_EQ(params.rfind(".param u0=", 0), 0u) << params;
  for (size_t k = 0; k < n; ++k) EXPECT_NE(pwl.find(fmt::format("'t1+tramp*u{}'", k)), std::string::npos) << k;
  EXPECT_NE(pwl.find("'t1+tramp*uend' 'vend'"), std::string::npos);
  EXPECT_EQ(std::count(rise.begin(), rise.end(), '\n'), static_cast<long>(n + 1));
  EXPECT_NE(inputShapeFor(c, false), rise);   // the fall has a shape of its own
}

// A waveform of the wrong size (a corner.json of another obleff) or one that goes back is an
// error, never an edge.
TEST(Waveform, AWaveformOfAnotherSizeOrThatGoesBackIsAnError) {
  Corner c = hdllLike();
  c.waveform = handWritten();
  c.waveform.rise.pop_back();
  test::expectError([&] { inputEdgeOf(1e-9, c); }, 297, "swing fractions are sampled");
  c.waveform = handWritten();
  std::swap(c.waveform.fall[10], c.waveform.fall[11]);
  test::expectError([&] { inputEdgeOf(1e-9, c); }, 297, "does not move forward");
}

// Issue 45 at 1.8 V: twelve hdll inv_1 at fan-out 4 (the landing check's second chain), timed
// by OpenSTA from tables characterised with the driver's edge and with a linear ramp, each
// against one ngspice run of the chain driven by the same edge. The driver's edge brings the
// chain within the path bound and closer than the ramp: a ramp-driven stage is faster than one
// driven by its neighbour, so the ramp's tables ran short stage after stage (measured here
// -5.7 % / -6.0 % with the ramp, +4.0 % / +3.4 % with the edge; at hdll's minimum-energy supply
// -11.2 % against +3.0 %, docs/char.md).
TEST(Waveform, TablesOfTheDriversEdgeTimeAChainOfInvertersAtFanOutFour) {
  test::SimFixture fx("waveform_chain");
  const CellLibrary& hdll = test::kit().library("hdll");
  const std::string inv = hdll.fullCellName("inv_1");
  const Subckt& net = libraryNetlist(hdll).cell(inv);
  Corner ramp;
  ramp.vdd = 1.8;
  ramp.thresholds = libraryThresholds(hdll);
  Corner edge = ramp;
  edge.waveform = measureDriverWaveform(net, edge, fx.ctx);
  const PathSpec spec = fo4InverterChain();
  double error[2][2] = {};
  for (int shaped = 0; shaped < 2; ++shaped) {
    const Corner& c = shaped ? edge : ramp;
    CharOptions opt;
    opt.grid.fixedSlews = geometricAxis(6e-12, 1.5e-9, 10);
    opt.grid.fixedLoads = geometricAxis(0.1e-15, 50e-15, 10);
    LibertyCell cell = characterizeCell(hdll, net, c, opt, 50e-15, fx.ctx, nullptr);
    const std::string dir = test::scratchDir("waveform_chain") + (shaped ? "/edge" : "/ramp");
    const std::string lib = dir + "/inv.lib";
    writeFileAtomic(lib, writeLibertyHeader(headerModel("obleff_chain", c, "test")) + writeTableTemplates(cell) +
                             writeLibertyCell(cell) + writeLibertyFooter());
    LibertyLibrary model = libraryModel(readLibertyFile(lib).library, lib);
    TimedPath t = timePath(hdll, lib, model, c, pathStages({inv}, spec), spec, dir, fx.ctx);
    ASSERT_TRUE(t.staComplaints.empty()) << t.staLog;
    error[shaped][0] = t.staRise / t.spiceRise - 1;
    error[shaped][1] = t.staFall / t.spiceFall - 1;
    std::printf("%s: OpenSTA %.5g / %.5g s, ngspice %.5g / %.5g s: %+.2f %% / %+.2f %%\n", shaped ? "driver's edge" : "ramp",
                t.staRise, t.staFall, t.spiceRise, t.spiceFall, 100 * error[shaped][0], 100 * error[shaped][1]);
  }
  const Bound& path = boundOf(BoundId::Path);
  for (int e = 0; e < 2; ++e) {
    EXPECT_TRUE(path.passes(std::abs(error[1][e]))) << e << ": " << error[1][e];
    EXPECT_LT(std::abs(error[1][e]), std::abs(error[0][e])) << e;
    EXPECT_LT(error[0][e], 0) << e;   // the ramp's tables run short of the chain
  }
}
