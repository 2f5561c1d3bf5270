#include "char/char_store.hpp"
#include "char/waveform.hpp"
#include "fit/mep.hpp"
#include "kit/extraction.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "liberty/reader.hpp"
#include <filesystem>
#include <nlohmann/json.hpp>

namespace obleff {

double resolveVdd(const CornerChoice& c, const CellLibrary& lib) {
  if (c.vdd == "mep") return readStoredMep(c.out, lib, "inv_1", c.process, c.temp, c.netlist).vdd;
  auto v = parseSpiceNumber(c.vdd);
  if (!v || *v <= 0 || *v > 2.0) fail(444, "--vdd '{}': give mep or a supply in volts (0 < VDD <= 2.0)", c.vdd);
  return *v;
}

std::string charTag(const CellLibrary& lib, const std::string& process, double temp, double vdd,
                    const std::string& netlist) {
  return fmt::format("{}_{}_{}C_{:.3f}v{}{}", lib.name, process, formatDouble(temp), vdd,
                     netlistTag(netlist), lib.devices.tag());
}

std::string charDirectory(const std::string& out, const std::string& tag) { return out + "/char/" + tag; }

std::string charLibertyPath(const std::string& out, const std::string& tag) {
  return charDirectory(out, tag) + "/obleff_" + tag + ".lib";
}

void readCornerJson(const std::string& path, std::string* lib, Corner* c, GridSpec* g, double* loadPerDrive,
                    std::string* netlist, Devices* devices) {
  try {
    auto j = nlohmann::json::parse(readFile(path));
    *lib = j.at("library").get<std::string>();
    c->process = j.at("process").get<std::string>();
    c->vdd = j.at("vdd").get<double>();
    c->temperature = j.at("temperature").get<double>();
    c->liberateStyle = j.at("liberate_style").get<bool>();
    // Required: a corner.json without them was written before the shunts were chosen per corner.
    c->shunts.gmin = j.at("shunts").at("gmin").get<double>();
    c->shunts.dcAbstol = j.at("shunts").at("dc_abstol").get<double>();
    auto t = j.at("thresholds").get<std::vector<double>>();
    c->thresholds = {t.at(0), t.at(1), t.at(2), t.at(3), t.at(4), t.at(5), t.at(6), t.at(7), t.at(8)};
    const auto& gj = j.at("grid");
    g->slewMin = gj.at("slew_min"); g->slewMax = gj.at("slew_max"); g->loadMin = gj.at("load_min");
    g->initialPoints = gj.at("initial_points"); g->maxPointsPerAxis = gj.at("max_points"); g->target = gj.at("target");
    g->indexFrom = gj.value("index_from", "");
    // Required: a corner.json without it was written before every input got the driver's edge
    // (issue 45), and the same fractions, or the edge would be read at the wrong points.
    const auto& w = j.at("driver_waveform");
    if (w.at("fractions").get<std::vector<double>>() != waveformFractions())
      fail(442, "{}: its driver waveform is sampled at other swing fractions than this obleff's; run `obleff char` "
                "again", path);
    c->waveform.rise = w.at("rise").get<std::vector<double>>();
    c->waveform.fall = w.at("fall").get<std::vector<double>>();
    *loadPerDrive = j.at("load_per_drive").get<double>();
    if (netlist) *netlist = j.at("netlist").get<std::string>();
    if (devices) {
      devices->models = j.at("models").get<std::string>();
      devices->stress = j.at("stress").get<bool>();
    }
  } catch (const nlohmann::json::exception& e) {
    fail(442, "{}: malformed corner file ({}); run `obleff char` again", path, e.what());
  }
}

LibertyLibrary headerModel(const std::string& name, const Corner& c, const std::string& provenance) {
  LibertyLibrary L;
  L.name = name;
  L.operatingConditions = c.name();
  L.voltage = c.vdd;
  L.temperature = c.temperature;
  const Thresholds& t = c.thresholds;
  L.inputThresholdRise = 100 * t.inputRise; L.inputThresholdFall = 100 * t.inputFall;
  L.outputThresholdRise = 100 * t.outputRise; L.outputThresholdFall = 100 * t.outputFall;
  L.slewLowerRise = 100 * t.slewLowerRise; L.slewUpperRise = 100 * t.slewUpperRise;
  L.slewLowerFall = 100 * t.slewLowerFall; L.slewUpperFall = 100 * t.slewUpperFall;
  L.slewDerate = t.slewDerate;
  L.comments = {provenance};
  return L;
}

CharacterisedCorner loadCharacterisedCorner(const CornerChoice& c, const CellLibrary& lib) {
  double vdd = resolveVdd(c, lib);
  std::string tag = charTag(lib, c.process, c.temp, vdd, c.netlist);
  CharacterisedCorner r;
  r.path = charLibertyPath(c.out, tag);
  std::string cornerFile = charDirectory(c.out, tag) + "/corner.json";
  if (!std::filesystem::exists(r.path) || !std::filesystem::exists(cornerFile))
    fail(621, "{} has not been characterised at {} {} C {} V (looked for {}): run `obleff char --libs {} --vdd {} "
              "--temp {} --process {} --netlist {}{} --out {}` first", lib.name, c.process, formatDouble(c.temp),
         formatDouble(vdd), r.path, lib.name, c.vdd, formatDouble(c.temp), c.process, c.netlist, lib.devices.flags(), c.out);
  std::string libName;
  GridSpec g;
  double perDrive = 0;
  readCornerJson(cornerFile, &libName, &r.corner, &g, &perDrive);
  LibertyFile f = readLibertyFile(r.path);
  r.model = libraryModel(f.library, r.path);
  return r;
}

} // namespace obleff
