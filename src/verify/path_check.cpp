#include "verify/path_check.hpp"
#include "char/waveform.hpp"
#include "char/arc_sim.hpp"
#include "char/levels.hpp"
#include "kit/function.hpp"
#include "kit/twins.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

namespace obleff {

namespace {

struct StageInfo {
  const Subckt* subckt = nullptr;
  std::string input, output;
  TimingArc arc;
};

StageInfo stageInfo(const CellLibrary& lib, const PathStage& stage) {
  StageInfo s;
  s.subckt = &libraryNetlist(lib).cell(stage.cell);
  CellFunction f = recogniseFunction(*s.subckt);
  s.input = f.inputs.front();
  s.output = f.output;
  for (const auto& a : enumerateArcs(f)) {
    if (a.isThreeState()) continue;
    if (stage.when.empty() ? a.relatedPin == s.input : a.when == stage.when) {
      s.arc = a;
      s.input = a.relatedPin;
      return s;
    }
  }
  if (!stage.when.empty())
    fail(720, "path check: {} has no combinational arc with when \"{}\"", stage.cell, stage.when);
  fail(720, "path check: {} has no combinational arc from {}", stage.cell, s.input);
}

std::string railOf(const std::string& pin) {
  return (pin == "VPWR" || pin == "VPB") ? "vpwr" : (pin == "VGND" || pin == "VNB") ? "vgnd" : "";
}

// A tagged value of sta_path.tcl, in ns. A tag OpenSTA did not print (it timed no such path:
// a Liberty whose timing_sense is wrong gives the chain's output the other edge) is NaN with a
// complaint, so that the path's check fails with its reason; a tag it printed unreadably stops.
double parseTagged(const std::string& log, const std::string& tag, const std::string& what,
                   std::vector<std::string>* complaints) {
  auto at = log.find(tag);
  if (at == std::string::npos) {
    complaints->push_back(fmt::format("OpenSTA timed no path for `{}` ({})", tag, what));
    return std::nan("");
  }
  std::istringstream in(log.substr(at + tag.size()));
  double v = 0;
  if (!(in >> v)) fail(721, "path check: unreadable `{}` from OpenSTA ({})", tag, what);
  return v;
}

} // namespace

PathSpec fo4InverterChain() {
  PathSpec s;
  s.fanouts.assign(11, 4);
  s.fanouts.push_back(1);
  return s;
}

std::vector<PathStage> pathStages(const std::vector<std::string>& combinationalCells, const PathSpec& spec) {
  std::vector<PathStage> stages;
  for (size_t k = 0; k < spec.fanouts.size() && !combinationalCells.empty(); ++k)
    stages.push_back({combinationalCells[k % combinationalCells.size()], spec.fanouts[k], ""});
  return stages;
}

std::vector<StateChain> stateChains(const CellLibrary& lib, const std::vector<std::string>& combinationalCells) {
  const std::string inv = lib.fullCellName("inv_1");
  std::vector<StateChain> chains;
  for (const auto& cell : combinationalCells) {
    std::vector<TimingArc> arcs = enumerateArcs(recogniseFunction(libraryNetlist(lib).cell(cell)));
    for (const auto& a : arcs) {
      if (a.isThreeState() || a.when.empty()) continue;   // `when` is set on an input with several states only
      StateChain c;
      c.cell = cell;
      c.arc = a.relatedPin + " when " + a.when;
      c.otherStates = int(std::count_if(arcs.begin(), arcs.end(), [&](const TimingArc& b) {
                        return !b.isThreeState() && !b.when.empty() && b.relatedPin == a.relatedPin;
                      })) - 1;
      c.spec.fanouts = {2, 2, 2, 1, 1};
      c.stages = {{inv, 2, ""}, {cell, 2, a.when}, {inv, 2, ""}, {cell, 1, a.when}, {inv, 1, ""}};
      chains.push_back(c);
    }
  }
  return chains;
}

PathNetwork buildPathNetwork(const CellLibrary& lib, const std::string& libertyPath, const LibertyLibrary& model,
                             const std::vector<PathStage>& stages, const PathSpec& spec) {
  if (stages.size() < 5) fail(722, "path check: a timed path needs at least 5 stages, got {}", stages.size());
  std::string invName = lib.fullCellName("inv_1");
  const Subckt& inv = libraryNetlist(lib).cell(invName);
  CellFunction invF = recogniseFunction(inv);
  const LibertyCell* invLib = findCell(model, invName);
  if (!invLib) fail(723, "path check: {} is not in {}", invName, libertyPath);

  PathNetwork r;
  // Drive and load from inv_1's own table: its middle slew, 2x its input capacitance.
  const TimingGroup* g = nullptr;
  for (const auto& p : invLib->pins) for (const auto& t : p.timing) if (t.cellRise) g = &t;
  if (!g) fail(723, "path check: {} has no table in {}", invName, libertyPath);
  const auto& i1 = g->cellRise->index1;
  r.inputSlew = std::sqrt(i1.front() * i1.back());
  r.outputLoad = 2 * *findPin(*invLib, invF.inputs.front())->capacitance;

  // Netlists: Verilog for OpenSTA, instances and wires for ngspice; a SPEF with the wires.
  r.verilog = "module chain (input a, output z);\n";
  r.spef = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"chain\"\n*DATE \"\"\n*VENDOR \"obleff\"\n*PROGRAM \"obleff check\"\n"
           "*VERSION \"1\"\n*DESIGN_FLOW \"\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
           "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  r.subckts = {invName};
  std::string prevNet = "a";          // Verilog net feeding the next stage
  std::string prevNode = "in";        // its SPICE node at the load pin
  int inverting = 0;
  std::vector<StageInfo> info;
  for (const auto& s : stages) info.push_back(stageInfo(lib, s));
  for (size_t k = 0; k < stages.size(); ++k) {
    const StageInfo& st = info[k];
    r.subckts.insert(stages[k].cell);
    inverting += st.arc.timingSense == "negative_unate";
    std::string u = "u" + std::to_string(k + 1), net = k + 1 == stages.size() ? "z" : "n" + std::to_string(k + 1);
    r.description += (k ? " -> " : "") + stages[k].cell.substr(lib.cellPrefix.size()) +
                     (stages[k].when.empty() ? "" : fmt::format(" {} when {}", st.input, stages[k].when)) +
                     (stages[k].fanout > 1 ? fmt::format(" (fo{})", stages[k].fanout) : "");
    // Verilog instance: the chain input, side inputs tied to their sensitising constants.
    std::string pins = fmt::format(".{}({})", st.input, prevNet);
    for (const auto& [side, v] : st.arc.sideInputs) {
      pins += fmt::format(", .{}(1'b{})", side, v);
      (v ? r.tiedHigh : r.tiedLow) += fmt::format(" {}/{}", u, side);
    }
    pins += fmt::format(", .{}({})", st.output, net);
    r.verilog += fmt::format("  wire {};\n", net == "z" ? "unused_z" : net);
    r.verilog += fmt::format("  {} {} ({});\n", stages[k].cell, u, pins);
    // SPICE instance, pins in .subckt order.
    std::string spicePins;
    for (const auto& p : st.subckt->pins) {
      std::string node = railOf(p);
      if (p == st.input) node = prevNode;
      else if (p == st.output) node = u + "_out";
      else if (st.arc.sideInputs.count(p)) node = st.arc.sideInputs.at(p) ? "vpwr" : "vgnd";
      if (node.empty()) fail(724, "path check: {} pin {} has no node", stages[k].cell, p);
      spicePins += node + " ";
    }
    r.instances += fmt::format("X{} {}{}\n", u, spicePins, stages[k].cell);
    // The net this stage drives: the next stage and fanout-1 inv_1 loads, a star of wires.
    std::vector<std::pair<std::string, std::string>> loads;   // (SPEF pin, SPICE node)
    std::string nextNode = net == "z" ? "out" : net + "_next";
    if (net == "z") loads.push_back({"z", nextNode});
    else loads.push_back({fmt::format("u{}:{}", k + 2, info[k + 1].input), nextNode});
    for (int f = 1; f < stages[k].fanout; ++f) {
      std::string lu = fmt::format("{}_fo{}", u, f);
      r.verilog += fmt::format("  wire {}_y;\n  {} {} (.{}({}), .{}({}_y));\n", lu, invName, lu, invF.inputs.front(),
                               net, invF.output, lu);
      std::string node = lu + "_in", lp;
      for (const auto& p : inv.pins) {
        std::string n = railOf(p);
        if (p == invF.inputs.front()) n = node;
        else if (p == invF.output) n = lu + "_y";
        lp += n + " ";
      }
      r.instances += fmt::format("X{} {}{}\n", lu, lp, invName);
      loads.push_back({lu + ":" + invF.inputs.front(), node});
    }
    double total = spec.wireCap * 1e15;
    r.spef += fmt::format("*D_NET {} {:.6g}\n*CONN\n*I {}:{} O\n", net, total, u, st.output);
    for (size_t l = 0; l < loads.size(); ++l)
      r.spef += loads[l].first == "z" ? "*P z O\n" : fmt::format("*I {} I\n", loads[l].first);
    r.spef += fmt::format("*CAP\n1 {}:1 {:.6g}\n*RES\n1 {}:{} {}:1 {:.6g}\n", net, total, u, st.output, net,
                          spec.wireRes);
    r.wires += fmt::format("R{}_drv {}_out {}_mid {:.6g}\nC{}_mid {}_mid 0 {:.6g}\n", net, u, net, spec.wireRes, net,
                           net, spec.wireCap);
    for (size_t l = 0; l < loads.size(); ++l) {
      r.spef += fmt::format("{} {}:1 {} {:.6g}\n", l + 2, net, loads[l].first, spec.wireRes);
      r.wires += fmt::format("R{}_{} {}_mid {} {:.6g}\n", net, l, net, loads[l].second, spec.wireRes);
    }
    r.spef += "*END\n\n";
    prevNet = net;
    prevNode = nextNode;
  }
  r.wires += fmt::format("Cout out 0 {:.6g}\n", r.outputLoad);
  r.verilog += "endmodule\n";
  // The output port: its net is z; drop the placeholder wire.
  auto at = r.verilog.find("  wire unused_z;\n");
  if (at != std::string::npos) r.verilog.erase(at, std::string("  wire unused_z;\n").size());
  r.outInverts = inverting % 2 == 1;
  return r;
}

TimedPath timePath(const CellLibrary& lib, const std::string& libertyPath, const LibertyLibrary& model,
                   const Corner& corner, const std::vector<PathStage>& stages, const PathSpec& spec,
                   const std::string& dir, SimContext& ctx) {
  namespace fs = std::filesystem;
  fs::create_directories(dir);
  PathNetwork chain = buildPathNetwork(lib, libertyPath, model, stages, spec);
  TimedPath r;
  r.description = chain.description;
  r.inputSlew = chain.inputSlew;
  r.outputLoad = chain.outputLoad;
  writeFileAtomic(dir + "/chain.v", chain.verilog);
  writeFileAtomic(dir + "/chain.spef", chain.spef);

  // OpenSTA, before and after its own SDF.
  requireTool("sta");
  auto [rc, log] = runCommand(fmt::format(
      "OBLEFF_LIB={} OBLEFF_NETLIST={} OBLEFF_SPEF={} OBLEFF_SDF={} OBLEFF_SLEW={:.6g} OBLEFF_LOAD={:.6g} "
      "sta -no_init -no_splash -exit {}/tcl/sta_path.tcl", shellQuote(libertyPath), shellQuote(dir + "/chain.v"),
      shellQuote(dir + "/chain.spef"), shellQuote(dir + "/chain.sdf"), r.inputSlew * 1e9, r.outputLoad * 1e12,
      OBLEFF_SOURCE_DIR));
  r.staLog = log;
  r.staComplaints = toolComplaints(log);
  if (rc != 0 && r.staComplaints.empty()) r.staComplaints.push_back("OpenSTA exit " + std::to_string(rc));
  r.plainRise = parseTagged(log, "OBLEFF_PLAIN rise", r.description, &r.staComplaints) * 1e-9;
  r.plainFall = parseTagged(log, "OBLEFF_PLAIN fall", r.description, &r.staComplaints) * 1e-9;
  {
    auto at = log.find("OBLEFF_WHEN_DISABLED ");
    if (at == std::string::npos) r.staComplaints.push_back("OpenSTA printed no `OBLEFF_WHEN_DISABLED` (" + r.description + ")");
    else {
      std::istringstream in(log.substr(at + 21));
      if (!(in >> r.whenDisabled)) fail(721, "path check: unreadable `OBLEFF_WHEN_DISABLED` from OpenSTA ({})", r.description);
    }
  }
  r.staRise = parseTagged(log, "OBLEFF_STA rise", r.description, &r.staComplaints) * 1e-9;
  r.staFall = parseTagged(log, "OBLEFF_STA fall", r.description, &r.staComplaints) * 1e-9;
  r.sdfRise = parseTagged(log, "OBLEFF_SDF rise", r.description, &r.staComplaints) * 1e-9;
  r.sdfFall = parseTagged(log, "OBLEFF_SDF fall", r.description, &r.staComplaints) * 1e-9;
  if (!std::isfinite(r.staRise) && !std::isfinite(r.staFall)) {
    // Nothing to time the transistor run by, nor to compare it with: every figure of the path
    // is NaN, so each of its checks fails with the complaints above as its reason (a Liberty
    // whose timing_sense is wrong gives the chain's output the other edge for both inputs).
    r.spiceRise = r.spiceFall = r.spiceEnergy = r.staPower = std::nan("");
    return r;
  }

  // One ngspice run of the same chain: the hold from STA's own estimate, grown if the
  // output has not settled.
  const Thresholds& th = corner.thresholds;
  std::string subcktText;
  for (const auto& c : chain.subckts) subcktText += toNgspiceSubckt(libraryNetlist(lib).cell(c)) + "\n";
  bool outInverts = chain.outInverts;
  Params common;
  common["label"] = "timed path " + r.description;
  common["process"] = corner.process;
  common["temp"] = formatDouble(corner.temperature);
  common["sim_options"] = ArcSimSetup::defaultSimOptions(corner);
  common["vdd"] = formatDouble(corner.vdd, 10);
  common["subckts"] = subcktText;
  common["instances"] = chain.instances;
  common["wires"] = chain.wires;
  // The chain's input gets the edge every table was characterised with (char/waveform.hpp), so
  // that the slew OpenSTA is given means the same edge in both.
  common["in_ramp"] = inputPwl(corner);
  common["in_shape_params"] = inputShapeParams(corner);
  common["in_shape1"] = inputShapeFor(corner, true);
  common["in_shape2"] = inputShapeFor(corner, false);
  common["out_node"] = "out";
  common["in_th"] = formatDouble(th.inputRise * corner.vdd, 10);
  common["out_th"] = formatDouble((outInverts ? th.outputFall : th.outputRise) * corner.vdd, 10);
  common["out_edge_for_rise"] = outInverts ? "fall" : "rise";
  common["out_edge_for_fall"] = outInverts ? "rise" : "fall";
  double hold = 20 * std::max(std::isfinite(r.staRise) ? r.staRise : 0.0, std::isfinite(r.staFall) ? r.staFall : 0.0);
  double tramp = inputEdgeOf(r.inputSlew, corner).full;
  for (int round = 0; round < 5; ++round, hold *= 8) {
    Sweep sw;
    sw.templateName = "path_chain";
    sw.common = common;
    sw.label = sanitizeName("path__" + lib.name + "__" + corner.name());
    SimPoint p;
    p.id = fmt::format("slew={:.4g} hold={:.3g}", r.inputSlew, hold);
    double t1 = tramp, tstop = t1 + tramp + hold;
    p.params = {{"tramp", formatDouble(tramp, 10)}, {"t1", formatDouble(t1, 10)}, {"thold", formatDouble(hold, 10)},
                {"tstep", formatDouble(tramp / 10, 6)}, {"tstop", formatDouble(tstop, 10)},
                {"tmax", formatDouble(hold / 200, 6)}, {"t_end", formatDouble(tstop - 1e-3 * hold, 10)}};
    p.measures = {"vout_end1", "vout_end2", "qvdd1", "qvdd2"};
    sw.points.push_back(p);
    auto res = runSweep(sw, ctx);
    requireAll(sw, res);
    const Measures& m = res[0].values;
    double endRise = outInverts ? 0 : corner.vdd, endFall = outInverts ? corner.vdd : 0;
    // Settled: each edge's end holds its logic level (char/levels.hpp, the one criterion).
    bool settled = holdsLogicLevel(m.at("vout_end1"), endRise, corner.vdd) &&
                   holdsLogicLevel(m.at("vout_end2"), endFall, corner.vdd);
    if (settled && m.count("delay_in_rise") && m.count("delay_in_fall")) {
      r.spiceRise = m.at("delay_in_rise");
      r.spiceFall = m.at("delay_in_fall");
      // ngspice's source current is negative while the supply delivers.
      r.spiceEnergy = -corner.vdd * (m.at("qvdd1") + m.at("qvdd2"));
      r.halfCycle = std::stod(p.params.at("t_end"));
      releaseDecks(res, ctx);
      auto [prc, plog] = runCommand(fmt::format(
          "OBLEFF_LIB={} OBLEFF_NETLIST={} OBLEFF_SPEF={} OBLEFF_SLEW={:.6g} OBLEFF_LOAD={:.6g} OBLEFF_PERIOD={:.9g} "
          "OBLEFF_TIED_LOW={} OBLEFF_TIED_HIGH={} sta -no_init -no_splash -exit {}/tcl/sta_power.tcl",
          shellQuote(libertyPath), shellQuote(dir + "/chain.v"), shellQuote(dir + "/chain.spef"), r.inputSlew * 1e9,
          r.outputLoad * 1e12, r.halfCycle * 1e9, shellQuote(trim(chain.tiedLow)), shellQuote(trim(chain.tiedHigh)),
          OBLEFF_SOURCE_DIR));
      r.staLog += plog;
      for (const auto& c : toolComplaints(plog)) r.staComplaints.push_back(c);
      if (prc != 0 && r.staComplaints.empty()) r.staComplaints.push_back("OpenSTA exit " + std::to_string(prc));
      auto at = plog.find("OBLEFF_POWER");
      if (at == std::string::npos) fail(726, "path check: OpenSTA printed no power ({}):\n{}", r.description, plog);
      std::istringstream in(plog.substr(at + 12));
      if (!(in >> r.staInternal >> r.staSwitching >> r.staLeakage >> r.staPower))
        fail(726, "path check: unreadable power from OpenSTA ({})", r.description);
      return r;
    }
    if (round == 4)
      fail(725, "path check: the chain {} does not settle after a hold of {:.3g} s (deck {})", r.description, hold,
           res[0].deck);
  }
  return r;
}

} // namespace obleff
