// char: bad input, and the power it writes. The proofs of what char writes (consumers, the new corner against
// direct runs, the shipped corners against the shipped tables) run in `obleff check`,
// which scripts/test.sh runs after these tests.
#include "char/characterize.hpp"
#include "char/input_power.hpp"
#include "char/energy.hpp"
#include "char/grid.hpp"
#include "char/arc_sim.hpp"
#include "char/levels.hpp"
#include "kit/function.hpp"
#include "liberty/writer.hpp"
#include "util/text.hpp"
#include "kit/corner.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

#include "util/process.hpp"
#include "char/char_store.hpp"
#include "verify/reference_arc.hpp"
#include "verify/reference_netlist.hpp"
#include "verify/unproven.hpp"

#include <gtest/gtest.h>
#include <sstream>

using namespace obleff;

TEST(Char, BadInputNamesTheCellOrPoint) {
  std::string dir = test::scratchDir("char_bad"), out;
  std::string common = " --out " + dir + "/out --cache " + dir + "/cache";
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("cells_typo.txt") + " --vdd 1.8" + common, &out), 0);
  EXPECT_NE(out.find("'nand3_l'"), std::string::npos) << out;
  EXPECT_NE(test::runObleff("char --libs hd,xyz --vdd 1.8" + common, &out), 0);
  EXPECT_NE(out.find("unknown library 'xyz'"), std::string::npos) << out;
  // A shipped corner that does not exist: named, with where to look.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") +
                            " --vdd 1.75 --index-from tt_099C_1v80" + common, &out), 0);
  EXPECT_NE(out.find("--index-from tt_099C_1v80: hd has no such shipped corner"), std::string::npos) << out;
  // No stored minimum-energy result: the message names the command to run first.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") + " --vdd mep --temp 85" + common, &out), 0);
  EXPECT_NE(out.find("obleff mep --lib hd --cell inv_1"), std::string::npos) << out;
  // A supply at which nothing switches: an error naming the cell and what it was measuring,
  // never a table. Since issue 45 the first deck is the driver's edge, inv_1 in a chain.
  EXPECT_NE(test::runObleff("char --libs hd --cells " + test::casePath("char_sample_comb.txt") + " --vdd 0.05" + common, &out), 0);
  EXPECT_NE(out.find("sky130_fd_sc_hd__inv_1 (the driver's edge"), std::string::npos) << out;
  EXPECT_NE(out.find("holds no logic level"), std::string::npos) << out;
  EXPECT_NE(out.find("Error 274"), std::string::npos) << out;
}

// Power of hd inv_1 at 1.8 V tt, from its own runs: the internal energy follows the shipped
// tables' convention (half the load's C.VDD^2 taken off either edge), and leakage per state.
TEST(Power, InverterEnergyConventionAndLeakagePerState) {
  test::SimFixture fx("power_inv");
  const CellLibrary& hd = test::kit().library("hd");
  Corner corner;
  corner.vdd = 1.8;
  corner.thresholds = libraryThresholds(hd);
  CharOptions opt;
  opt.grid.slewMin = 6e-12;
  opt.grid.slewMax = 1.5e-9;
  opt.grid.loadMin = 0.1e-15;
  // A 3x3 table: its corners are what is asserted. Given as index points (no refinement), the
  // table the 3-point start gives: capped at 3 with a checked point past 5 % is error 422.
  opt.grid.fixedSlews = geometricAxis(6e-12, 1.5e-9, 3);
  opt.grid.fixedLoads = geometricAxis(0.1e-15, 100e-15, 3);
  LibertyCell c = characterizeCell(hd, libraryNetlist(hd).cell("sky130_fd_sc_hd__inv_1"), corner, opt, 100e-15, fx.ctx, nullptr);
  const LibertyPin* y = findPin(c, "Y");
  ASSERT_NE(y, nullptr);
  ASSERT_EQ(y->internalPower.size(), 1u);
  const PowerGroup& g = y->internalPower[0];
  EXPECT_EQ(g.relatedPin, "A");
  EXPECT_EQ(g.when, "");   // no side input
  // Against the load, a rising output's energy grows by C.VDD^2/2 (the supply charges the
  // load with C.VDD^2, STA books the other half as switching), a falling one's shrinks by it.
  const TableModel& r = *g.risePower;
  const TableModel& f = *g.fallPower;
  size_t i = r.index1.size() / 2, last = r.index2.size() - 1;
  double dC = r.index2[last] - r.index2[0], half = 0.5 * dC * 1.8 * 1.8;
  EXPECT_NEAR(r.values[i][last] - r.values[i][0], half, 0.10 * half);
  EXPECT_NEAR(f.values[i][last] - f.values[i][0], -half, 0.10 * half);
  // Over a full cycle at the smallest load the cell itself dissipates: a few fJ (measured
  // 2.8 fJ at 6 ps, 0.1 fF: junctions and the short-circuit current of inv_1).
  double cycle = r.values[0][0] + f.values[0][0] + r.index2[0] * 1.8 * 1.8;
  EXPECT_GT(cycle, 0.5e-15);
  EXPECT_LT(cycle, 20e-15);
  // Leakage: two states; output low (A=1) leaks through the off hvt pfet, more than the
  // nfet leaks with the output high (measured 2.7 pW against 0.23 pW); the cell value is the mean.
  ASSERT_EQ(c.leakage.size(), 2u);
  double lowOut = 0, highOut = 0;
  for (const auto& l : c.leakage) (l.when == "A" ? lowOut : highOut) = l.power;
  EXPECT_GT(highOut, 1e-14);
  EXPECT_GT(lowOut, 3 * highOut);
  EXPECT_LT(lowOut, 1e-10);
  EXPECT_NEAR(*c.cellLeakagePower, 0.5 * (lowOut + highOut), 1e-18);
}

// Input pins' internal_power: a toggle that leaves the output put (nor2_1's A while B is 1)
// still charges the cell's internal nodes from the supply. hd nor2_1 at 1.8 V tt.
TEST(Power, InputPinEnergyWhereTheOutputStaysPut) {
  const CellLibrary& hd = test::kit().library("hd");
  const auto& net = libraryNetlist(hd);
  // Which toggles exist: none on an inverter (every edge moves Y), one per side state that
  // blocks the output elsewhere (nand3_1: 3 pins x 3 states), a floating output on einvp_1.
  EXPECT_TRUE(enumerateInputToggles(recogniseFunction(net.cell("sky130_fd_sc_hd__inv_1"))).empty());
  EXPECT_EQ(enumerateInputToggles(recogniseFunction(net.cell("sky130_fd_sc_hd__nand3_1"))).size(), 9u);
  auto einvp = enumerateInputToggles(recogniseFunction(net.cell("sky130_fd_sc_hd__einvp_1")));
  ASSERT_EQ(einvp.size(), 1u);
  EXPECT_EQ(einvp[0].pin, "A");
  EXPECT_EQ(einvp[0].when, "!TE");
  EXPECT_TRUE(einvp[0].outputFloating);

  test::SimFixture fx("power_input");
  Corner corner;
  corner.vdd = 1.8;
  corner.thresholds = libraryThresholds(hd);
  CharOptions opt;
  // The 3x3 table the 3-point start gives, as index points: capped at 3 with a checked point
  // past 5 % is error 422.
  opt.grid.fixedSlews = geometricAxis(6e-12, 1.5e-9, 3);
  opt.grid.fixedLoads = geometricAxis(0.1e-15, 100e-15, 3);
  LibertyCell c = characterizeCell(hd, net.cell("sky130_fd_sc_hd__nor2_1"), corner, opt, 100e-15, fx.ctx, nullptr);
  for (const char* pin : {"A", "B"}) {
    const LibertyPin* p = findPin(c, pin);
    ASSERT_NE(p, nullptr);
    ASSERT_EQ(p->internalPower.size(), 1u) << pin;
    const PowerGroup& g = p->internalPower[0];
    EXPECT_EQ(g.when, std::string(pin) == "A" ? "B" : "A");
    EXPECT_TRUE(g.relatedPin.empty());
    ASSERT_TRUE(g.risePower && g.fallPower);
    EXPECT_TRUE(g.risePower->index2.empty());
    // Each edge moves about the pfet's gate-source charge: returned to VPWR as the input
    // rises, drawn again as it falls (measured at 6 ps: A -3.03 / +3.25 fJ, B -1.28 / +2.05 fJ,
    // the pin's C.VDD^2 6.6 fJ; the shipped hd nand3_1 A: -3.7 / +4.7 fJ). Over a full input
    // cycle the nodes return to where they were, so what is left is dissipated: >= 0.
    double cv2 = *p->capacitance * 1.8 * 1.8;
    for (size_t i = 0; i < g.risePower->index1.size(); ++i) {
      double cycle = g.risePower->values[i][0] + g.fallPower->values[i][0];
      EXPECT_GT(cycle, -0.01 * cv2) << pin << " slew " << g.risePower->index1[i];
      EXPECT_LT(std::abs(g.risePower->values[i][0]), cv2) << pin;
      EXPECT_LT(std::abs(g.fallPower->values[i][0]), cv2) << pin;
    }
  }
  // Written and read back: one-axis tables keep their index and values.
  LibertyLibrary lib;
  lib.name = "t";
  lib.operatingConditions = "tt";
  lib.cells.push_back(c);
  std::string path = test::scratchDir("power_input") + "/t.lib";
  writeFileAtomic(path, writeLiberty(lib));
  LibertyLibrary back = libraryModel(readLibertyFile(path).library, path);
  const PowerGroup& g0 = findPin(c, "A")->internalPower[0];
  const PowerGroup& g1 = findPin(back.cells.at(0), "A")->internalPower.at(0);
  ASSERT_TRUE(g1.risePower);
  ASSERT_EQ(g1.risePower->index1.size(), g0.risePower->index1.size());
  for (size_t i = 0; i < g0.risePower->index1.size(); ++i)
    EXPECT_NEAR(g1.risePower->values[i][0], g0.risePower->values[i][0], 1e-6 * std::abs(g0.risePower->values[i][0]) + 1e-21);
}

// Regression (UNMET U37): at the new corner a falling edge's energy is a small difference against
// the supply's charge (hd inv_1 at 0.19 V, 0.1 fF: 1.1e-18 J of 5.8e-18 J), so the charge must
// not move with where the time steps fall. With `meas integ` (trapezoids over the solved
// currents) it jumped between 1.125e-18 and 1.146e-18 J for slews 1.38..1.41 ns, and the
// landing check's rerun of the index point 1.392559 ns (read back with 7 digits) missed the
// table's own value by 1.72 %; with the supply's charge integrated on Cqvdd the same slews
// span 1.1186..1.1196e-18 J (templates/arc_delay.sp). The table's run and the reruns differ as
// char and the check differ: a learned hold against the first guess, full digits against 7.
TEST(Power, RerunOfAnIndexPointReproducesItsFallPowerAtTheNewCorner) {
  test::SimFixture fx("power_rerun");
  const CellLibrary& hd = test::kit().library("hd");
  ArcSimSetup table;
  table.cell = &libraryNetlist(hd).cell("sky130_fd_sc_hd__inv_1");
  table.corner.vdd = 0.19;
  table.corner.thresholds = libraryThresholds(hd);
  table.corner.shunts.gmin = 1e-17;   // the corner's, as char chose it there (corner.json)
  table.arc = enumerateArcs(recogniseFunction(*table.cell)).at(0);
  table.holdHint = 9.9e-3;            // 20 x the slowest delay + transition, as learnHints sets it
  const double load = 1e-16, index = std::sqrt(6e-12 * 3.232037e-7);   // a midpoint of the slew axis
  const ArcValues own = simulateArc(table, {{index, load}}, fx.ctx).at(0);
  ArcSimSetup rerun = table;
  rerun.holdHint = 0;                 // the check's first guess
  std::vector<ArcSample> points = {{1.392559e-9, load}};
  for (int k = 0; k <= 12; ++k) points.push_back({1.38e-9 + k * 2.5e-12, load});
  const auto direct = simulateArc(rerun, points, fx.ctx);
  const double floor = energyErrorFloor(load, table.corner.vdd);
  for (size_t k = 0; k < points.size(); ++k) {
    // The table is flat in slew here (1.1249e-18 J at 6 ps and 1.1247e-18 J at 21 ns in char's table).
    EXPECT_LE(energyError(own.fallPower, direct[k].fallPower, floor, direct[k].fallWindowLeakage), 0.005)
        << "slew " << points[k].slew << ": " << direct[k].fallPower << " J against " << own.fallPower << " J";
    EXPECT_LE(energyError(own.risePower, direct[k].risePower, floor, direct[k].riseWindowLeakage), 0.005)
        << "slew " << points[k].slew;
  }
}

// An input pin's internal energy at the new corner is a small difference against the leakage
// removed over its window (hd nand3_1 A while B=C=0 at 0.19 V: 1.5e-17 J of 5e-16 J), so neither
// the window nor the resting currents may move with the slew. With the resting current after
// the edge read at one instant of the other transient and a settling band of abstol over the
// window, slews 1e-8 of each other apart gave 1.573e-17 and 1.537e-17 J (fall), some slews
// settled at D = 0.04 s and others at 0.32 s (1.68e-17 against 1.49e-17 J), and the landing
// check's rerun of the index point 340.3645 ns on a sample holding nand3_1 missed the table by
// 2.97 % (on-grid bound 0.5 %). Each energy here must match the first within that bound.
TEST(Power, AnInputPinsEnergyDoesNotMoveWithItsSlewAtTheNewCorner) {
  test::SimFixture fx("power_input_rerun");
  const CellLibrary& hd = test::kit().library("hd");
  const Subckt& cell = libraryNetlist(hd).cell("sky130_fd_sc_hd__nand3_1");
  Corner corner;
  corner.vdd = 0.19;
  corner.thresholds = libraryThresholds(hd);
  corner.shunts.gmin = 1e-17;   // the corner's, as char chose it there (corner.json)
  const InputToggle* toggle = nullptr;
  const auto toggles = enumerateInputToggles(recogniseFunction(cell));
  for (const auto& t : toggles)
    if (t.pin == "A" && t.when == "!B&!C") toggle = &t;
  ASSERT_NE(toggle, nullptr);
  const std::vector<double> slews = {340.3645e-9, 340.37e-9, 341e-9, 6e-12, 3.72529e-9, 244140.6e-9};
  const auto e = simulateInputEnergy(cell, *toggle, corner, slews, fx.ctx);
  ASSERT_EQ(e.size(), slews.size());
  for (size_t k = 1; k < slews.size(); ++k) {
    const double floor = energyErrorFloor(e[k].pinCharge / corner.vdd, corner.vdd);
    EXPECT_LE(energyError(e[0].fall, e[k].fall, floor, e[k].windowLeakage), 0.005)
        << "slew " << slews[k] << ": fall " << e[k].fall << " J against " << e[0].fall << " J at " << slews[0];
    EXPECT_LE(energyError(e[0].rise, e[k].rise, floor, e[k].windowLeakage), 0.005)
        << "slew " << slews[k] << ": rise " << e[k].rise << " J against " << e[0].rise << " J at " << slews[0];
  }
}

// The window of an edge's energy: the first after which 4x as many transitions add nothing
// beyond the resting currents' precision. Measured on hdll nor2_1 A->Y fall at 0.16 V (2.52 ns,
// 1.62 fF; energies after 6, 24, 96 transitions, J): 6 -> 24 moves it by 1.1e-18 J, so 6 is not
// settled; 24 -> 96 by 8e-21 J, inside 0.1 % of 2.45e-18 J plus 5e-4 of the 9.4e-17 J of resting
// energy the longer window removes (the resting currents' precision, kEnergyPrecisionOfLeakage).
TEST(Power, AnEdgesEnergyIsTakenOverTheFirstWindowAfterWhichItNoLongerMoves) {
  const double floor = 2.1e-18;
  std::vector<EnergyWindow> w = {{0.0108, -3.542e-18, 9.85e-18, false},
                                 {0.0394, -2.448e-18, 3.34e-17, false},
                                 {0.1544, -2.440e-18, 1.28e-16, false}};
  size_t chosen = 99;
  EXPECT_EQ(settledWindow(w, floor, &chosen), Settle::Settled);
  EXPECT_EQ(chosen, 1u);
  // The window that would decide ends past the hold: a longer hold, never a value from a cut window.
  w[2].cut = true;
  EXPECT_EQ(settledWindow(w, floor, &chosen), Settle::NeedsLongerHold);
  // Still moving at the last window, none cut: no value.
  w[2] = {0.1544, -1.0e-18, 1.28e-16, false};
  EXPECT_EQ(settledWindow(w, floor, &chosen), Settle::Never);
  // A ramp slower than every window: one window, the ramp's end.
  EXPECT_EQ(settledWindow({{0.2, 1e-17, 1e-16, false}}, floor, &chosen), Settle::Settled);
  EXPECT_EQ(chosen, 0u);
}

namespace {
// One arc of one hdll cell at a supply (tt, 25 C, the library's thresholds).
ArcSimSetup hdllArc(const Subckt& cell, const std::string& arcName, double vdd) {
  ArcSimSetup s;
  s.cell = &cell;
  s.corner.vdd = vdd;
  s.corner.thresholds = libraryThresholds(test::kit().library("hdll"));
  for (const auto& a : enumerateArcs(recogniseFunction(cell)))
    if (a.name() == arcName) s.arc = a;
  return s;
}
}  // namespace

// Regression: at hdll's minimum-energy supply (0.233 V) the DC point of mux2i_1 with S=0,
// A0=0, A1=1 needs more than 1000 Newton iterations; with itl1=1000 ngspice's gmin and source
// stepping failed too and the transient started from Y = 0.081 V ("holds no logic level"),
// while the DC point is 0.2177 V (reltol 1e-6 leakage deck, and itl1=5000). Measured then, on
// the devices without their stress parameters (as they were): cell_fall 1.14482 ms at slew
// 2.961 ms, 6.005 fF. With the CDL's sa/sb/sd (the default since issue 16) the same point gives
// 2.00792 ms: the nfet's stress raises its threshold, slow in subthreshold. With each device's
// junction geometry (issue 36; gmin 1e-15, measured 2026-12-17): 1.37635 ms and 2.30884 ms (the
// junctions' capacitance on every node).
TEST(Char, DcPointAtTheMinimumEnergySupplyConverges) {
  test::SimFixture fx("dc_mux2i");
  const CellLibrary& hdll = test::kit().library("hdll");
  const Subckt& mux = libraryNetlist(hdll).cell("sky130_fd_sc_hdll__mux2i_1");
  const Subckt bare = withoutStress(mux);
  for (const Subckt* cell : {&bare, &mux}) {
    ArcSimSetup s = hdllArc(*cell, "S_to_Y__when_nA0_A1", 0.233);
    ASSERT_EQ(s.arc.name(), "S_to_Y__when_nA0_A1");
    auto v = simulateArc(s, {{2.961e-3, 6.005e-15}}, fx.ctx).front();
    double measured = cell == &bare ? 1.37635e-3 : 2.30884e-3;
    EXPECT_NEAR(v.cellFall, measured, 0.01 * measured) << (cell == &bare ? "no stress" : "stress");
    EXPECT_GT(v.cellRise, 0);
  }
}

// Issue 14: the landing check stopped at hdll nor2_1 A_to_Y, 0.232 V (slew 6.533e-7 s, load
// 6.255e-14 F), "the output rests at 0.2087 V". The cell itself rests at 0.2204 V there (95.0 %
// of VDD, also in mep's DC points); 0.2087 V was the planted copy with MMN0's length doubled.
// mep's floor and char's check share one criterion (char/levels.hpp): at or above the floor,
// char never stops for a level; the doubled copy loses its level and says so with the value.
// On the devices as measured then, without their stress parameters: with them (the default
// since issue 16) the stronger hvt pull-up holds even the doubled copy's level at 0.232 V.
TEST(Char, NorAtOrAboveMepsLevelFloorNeverStopsForALevel) {
  test::SimFixture fx("level_nor2");
  const CellLibrary& hdll = test::kit().library("hdll");
  const Subckt nor = withoutStress(libraryNetlist(hdll).cell("sky130_fd_sc_hdll__nor2_1"));
  std::vector<double> grid;
  for (int k = 20; k <= 34; ++k) grid.push_back(k / 100.0);
  auto floor = logicLevelFloor(nor, "tt", 25, Shunts{}, grid, fx.ctx);
  ASSERT_TRUE(floor);
  std::printf("hdll nor2_1 (no stress) logic-level floor %.2f V\n", *floor);
  // Measured 0.22 V with rail inputs; 0.26 V with each input at the edge of a level (since
  // issue 16): a level must give one back, which asks more of the supply.
  EXPECT_GE(*floor, 0.22);
  ArcSimSetup s = hdllArc(nor, "A_to_Y", 0.232);
  ASSERT_EQ(s.arc.name(), "A_to_Y");
  std::vector<ArcValues> v;
  ASSERT_NO_THROW(v = simulateArc(s, {{6.533e-7, 6.255e-14}}, fx.ctx));
  EXPECT_GT(v.front().cellFall, 0);
  EXPECT_GT(v.front().cellRise, v.front().cellFall);   // the hvt pfet stack pulls up
  // At mep's floor itself: char simulates the arc and the level holds.
  s.corner.vdd = *floor;
  EXPECT_NO_THROW(simulateArc(s, {{6.533e-7, 6.255e-14}}, fx.ctx));
  // The planted copy (MMN0 l=0.3) loses its level: an error carrying the value. Measured at
  // 0.232 V before junction geometry (issue 36): it rested at 0.2087 V there; with the devices'
  // own junctions its leakage falls and it holds there, so the supply is the highest of the grid
  // where its DC level (rail inputs, the arc deck's start) is lost, and the error must carry
  // that DC level.
  std::string which;
  Subckt planted = test::withOneLengthDoubled(nor, "A", &which);
  EXPECT_NE(which.find("MMN0"), std::string::npos) << which;
  CellFunction fp = recogniseFunction(planted);
  auto levels = simulateLeakage(planted, "tt", 25, Shunts{}, grid, fx.ctx);
  double lost = 0, restsAt = 0;
  for (size_t k = 0; k < grid.size(); ++k)
    if (worstOffRail(fp, levels[k], grid[k]) > kLogicLevelFraction) {
      lost = grid[k];
      for (const auto& st : levels[k])
        if (st.state == "A=0 B=0") restsAt = st.outputLevel;
    }
  ASSERT_GT(lost, 0) << "the planted copy holds its level on the whole grid";
  std::printf("planted copy: loses its level up to %.2f V (A=B=0 rests at %.5f V)\n", lost, restsAt);
  s.cell = &planted;
  s.corner.vdd = lost;
  try {
    simulateArc(s, {{6.533e-7, 6.255e-14}}, fx.ctx);
    ADD_FAILURE() << "the planted copy held its level at " << lost << " V";
  } catch (const LogicLevelLost& e) {
    EXPECT_EQ(e.id(), 274);
    EXPECT_NEAR(e.level, restsAt, 0.001);
    EXPECT_GT(e.offRailFraction(), kLogicLevelFraction);
    EXPECT_NE(std::string(e.what()).find("A_to_Y"), std::string::npos) << e.what();
  }
}

// The layout stress parameters (sa, sb, sd) lower the hvt pfet's |Vth|: with them (the default)
// the pull-up of hd inv_1 drives faster; --no-stress reproduces the devices without them.
// Each choice is kept apart (its own folder, Liberty name and header) and named in the header.
// At 1.75 V on the shipped tt index points: tt 25 C 1.8 V with the default devices is listed in
// data/unproven.md (its leakage against the kit's tables), which char refuses.
TEST(Char, StressParametersSpeedThePullUpAndAreKeptApart) {
  std::string dir = test::scratchDir("char_stress"), out;
  writeFileAtomic(dir + "/cells.txt", "inv_1\n");
  std::string common = " --libs hd --cells " + dir + "/cells.txt --vdd 1.75 --index-from tt_025C_1v80 --out " + dir +
                       "/out --cache " + dir + "/cache --jobs 2";
  ASSERT_EQ(test::runObleff("char" + common, &out), 0) << out;
  EXPECT_NE(out.find("Warning 765: char: hd at "), std::string::npos) << out;   // NOT PROVEN (issue 41)
  ASSERT_EQ(test::runObleff("char --no-stress" + common, &out), 0) << out;
  EXPECT_EQ(out.find("Warning 765"), std::string::npos) << out;
  std::string withPath = dir + "/out/char/hd_tt_25C_1.750v_jct/obleff_hd_tt_25C_1.750v_jct.lib";
  std::string withoutPath = dir + "/out/char/hd_tt_25C_1.750v_nostress_jct/obleff_hd_tt_25C_1.750v_nostress_jct.lib";
  std::string withText = readFile(withPath), withoutText = readFile(withoutPath);
  EXPECT_NE(withText.find("layout stress (sa/sb/sd) on every device"), std::string::npos);
  EXPECT_NE(withoutText.find("no layout stress (sa/sb/sd dropped)"), std::string::npos);
  // Issue 41: 1.75 V is no corner data/unproven.md names, but the default devices miss there
  // (leakage against the shipped tables): the header says NOT PROVEN with every row and value,
  // and char warns (765); the devices without stress are listed nowhere and carry no mark.
  const auto list = readUnproven(defaultUnprovenPath());
  const auto rows = unprovenRowsOfDevices(list, "hd", "plain", "combined", true);
  ASSERT_FALSE(rows.empty());
  EXPECT_NE(withText.find("NOT PROVEN: these devices (hd plain netlists, combined models, stress on) miss their bounds "
                          "where data/unproven.md measured them: "),
            std::string::npos);
  for (const auto* r : rows)
    EXPECT_NE(withText.find("`" + r->checkText() + "` " + r->measured), std::string::npos) << r->checkText();
  EXPECT_EQ(withoutText.find("NOT PROVEN"), std::string::npos);
  auto middle = [](const std::string& path, bool rise) {
    LibertyLibrary m = libraryModel(readLibertyFile(path).library, path);
    const TimingGroup& g = findPin(*findCell(m, "sky130_fd_sc_hd__inv_1"), "Y")->timing.at(0);
    const TableModel& t = rise ? *g.cellRise : *g.cellFall;
    return t.values[t.index1.size() / 2][t.index2.size() / 2];
  };
  double riseWith = middle(withPath, true), riseWithout = middle(withoutPath, true);
  double fallWith = middle(withPath, false), fallWithout = middle(withoutPath, false);
  std::printf("hd inv_1 tt 1.75 V middle point, with / without stress: cell_rise %.4g / %.4g s, cell_fall %.4g / %.4g s\n",
              riseWith, riseWithout, fallWith, fallWithout);
  // Measured 2026-12-17 at 1.8 V: cell_rise 123.6 / 137.0 ps (0.90x), cell_fall 85.4 / 80.4 ps (1.06x).
  EXPECT_LT(riseWith, 0.95 * riseWithout) << riseWith << " " << riseWithout;
  EXPECT_GT(riseWith, 0.70 * riseWithout) << riseWith << " " << riseWithout;
  EXPECT_LT(std::abs(fallWith / fallWithout - 1), std::abs(riseWith / riseWithout - 1)) << fallWith << " " << fallWithout;
}

// Issue 43: an input with several sensitising states gets one timing group per state, with its
// `when` and `sdf_cond`, each the cell's own delay in that state, and OpenSTA times a cell whose
// side inputs are tied to constants by the group of that state: its delay (OpenSTA's search skips
// the others) and, read as the README says (tcl/sta_when_constants.tcl, issue 49), its slew. hd
// o21ai_2's B1 at 1.8 V, char's cell on a 3x3 table given as index points, written as char
// writes it: before, one group (A1=1, A2=0) stood for all three states. The groups' cell_fall at
// the middle point differ (the pull-down through one or two parallel A nfets), so taking another
// state's group shows.
TEST(Char, EachSensitisingStateHasItsOwnGroupAndOpenStaTakesTheTiedOne) {
  test::SimFixture fx("char_states");
  const CellLibrary& hd = test::kit().library("hd");
  const std::string name = "sky130_fd_sc_hd__o21ai_2";
  Corner corner;
  corner.vdd = 1.8;
  corner.thresholds = libraryThresholds(hd);
  CharOptions opt;
  opt.grid.fixedSlews = geometricAxis(6e-12, 1.5e-9, 3);
  opt.grid.fixedLoads = geometricAxis(0.1e-15, 50e-15, 3);
  LibertyCell cell = characterizeCell(hd, libraryNetlist(hd).cell(name), corner, opt, 50e-15, fx.ctx, nullptr);
  const std::string dir = test::scratchDir("char_states"), lib = dir + "/states.lib";
  writeFileAtomic(lib, writeLibertyHeader(headerModel("obleff_states", corner, "test")) + writeTableTemplates(cell) +
                           writeLibertyCell(cell) + writeLibertyFooter());
  LibertyLibrary model = libraryModel(readLibertyFile(lib).library, lib);
  const LibertyCell* written = findCell(model, name);
  ASSERT_NE(written, nullptr);
  ReferenceCircuit ref = readReferenceCircuit(referenceCellOf(hd, name));
  struct State { std::string when, sdf; int a1, a2; };
  const std::vector<State> states = {{"A1&!A2", "A1 == 1'b1 && A2 == 1'b0", 1, 0},
                                     {"!A1&A2", "A1 == 1'b0 && A2 == 1'b1", 0, 1},
                                     {"A1&A2", "A1 == 1'b1 && A2 == 1'b1", 1, 1}};
  std::map<std::string, double> fall, fallSlew;
  for (const auto& st : states) {
    SCOPED_TRACE(st.when);
    const TimingGroup* g = nullptr;
    int groups = 0;
    for (const auto& t : findPin(*written, "Y")->timing)
      if (t.relatedPin == "B1") {
        ++groups;
        if (t.when == st.when) g = &t;
      }
    EXPECT_EQ(groups, 3);
    ASSERT_NE(g, nullptr);
    EXPECT_EQ(g->sdfCond, st.sdf);
    const TableModel& t = *g->cellFall;
    const size_t i = t.index1.size() / 2, j = t.index2.size() / 2;
    const double slew = t.index1[i], load = t.index2[j];
    fall[st.when] = t.values[i][j];
    // The group is the cell's own delay in its state: a direct run of the check's reference
    // bench there gives it within the on-grid bound.
    auto d = simulateReferenceArc(ref, {"B1", "Y", {{"A1", st.a1}, {"A2", st.a2}}, "B1_to_Y"}, corner, {{slew, load}},
                                  fx.ctx);
    EXPECT_LE(std::abs(d.at(0).cellFall / t.values[i][j] - 1), 0.005) << d.at(0).cellFall << " s against " << t.values[i][j];
    // OpenSTA with A1 and A2 tied as the state ties them times B1 -> Y by this group.
    writeFileAtomic(dir + "/top.v", fmt::format("module top (input a, output z);\n  {} u1 (.A1(1'b{}), .A2(1'b{}), "
                                                ".B1(a), .Y(z));\nendmodule\n", name, st.a1, st.a2));
    auto [rc, log] = runCommand(fmt::format("OBLEFF_LIB={} OBLEFF_NETLIST={} OBLEFF_SLEW={:.9g} OBLEFF_LOAD={:.9g} sta "
                                            "-no_init -no_splash -exit {}",
                                            lib, dir + "/top.v", slew * 1e9, load * 1e12,
                                            test::casePath("sta_when/sta_when.tcl")));
    ASSERT_EQ(rc, 0) << log;
    EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
    auto at = log.find("OBLEFF_STA rise ");
    ASSERT_NE(at, std::string::npos) << log;
    double sta = std::stod(log.substr(at + 16)) * 1e-9;   // input rise: Y falls (negative_unate)
    EXPECT_NEAR(sta / t.values[i][j], 1, 1e-4) << log;
    // And the slew it hands on is the state's own fall_transition, for max and min paths (issue
    // 49: on its own OpenSTA takes the slowest state's; tcl/sta_when_constants.tcl).
    at = log.find("OBLEFF_SLEW fall ");
    ASSERT_NE(at, std::string::npos) << log;
    std::istringstream slews(log.substr(at + 17));
    double slewMax = 0, slewMin = 0;
    ASSERT_TRUE(slews >> slewMax >> slewMin) << log;
    const TableModel& ft = *g->fallTransition;
    EXPECT_NEAR(slewMax * 1e-9 / ft.values[i][j], 1, 1e-4) << log;
    EXPECT_NEAR(slewMin * 1e-9 / ft.values[i][j], 1, 1e-4) << log;
    fallSlew[st.when] = ft.values[i][j];
  }
  // The states differ beyond the on-grid bound: a group of another state would be caught above.
  EXPECT_GT(fall["A1&!A2"] / fall["A1&A2"] - 1, 0.02) << fall["A1&!A2"] << " against " << fall["A1&A2"];
  EXPECT_GT(fall["!A1&A2"] / fall["A1&A2"] - 1, 0.02) << fall["!A1&A2"] << " against " << fall["A1&A2"];
  // So do their slews: the greatest or the least over the states would be caught above.
  EXPECT_GT(fallSlew["A1&!A2"] / fallSlew["A1&A2"] - 1, 0.02) << fallSlew["A1&!A2"] << " against " << fallSlew["A1&A2"];
}
