// The configurations obleff does not prove (data/unproven.md): one row per check that misses
// its accuracy bound in a configuration (library, netlist kind, devices, corner), with its
// measured value and the UNMET.md row that carries the same figure. `char` refuses to write a
// Liberty for a listed configuration; `check` still measures each one on every run, reports a
// listed miss by name and value without failing, fails on any miss the list does not hold, and
// says when a listed check passes (its row can leave). Nothing else excuses a check.
#pragma once
#include "verify/bounds.hpp"

#include <string>
#include <vector>

namespace obleff {

struct UnprovenRow {
  std::string id;          // U1: the UNMET.md row with the same check and value
  std::string library;     // hd, hdll
  std::string netlist;     // plain, extracted
  std::string models;      // combined, binned (Devices::models)
  bool stress = true;      // Devices::stress
  std::string corner;      // a corner name as the kit spells them: ff_100C_1v95
  std::string check;       // what misses: cell_rise, leakage_power: a reference, on-grid fall_power
  std::string measured;    // "28.74 %": as the check reports it
  int line = 0;            // in the list
  // The check's own text: "layer 1 hd ff_100C_1v95 extracted cell_rise"; for a check of the
  // new corner (check "on-grid fall_power", corner tt_025C_0v190) "layer 2 hd on-grid fall_power".
  std::string checkText() const;
  bool isNewCorner() const;
};

// The list the binary reads: OBLEFF_SOURCE_DIR/data/unproven.md.
std::string defaultUnprovenPath();

// Every row of the list's table (header `| row | library | netlist | models | stress | corner |
// check | measured |`). Errors: 760 unreadable, 761 no such table, 762 a row that does not
// parse (each cell is checked: a garbled row is never dropped), 763 the same check listed twice.
std::vector<UnprovenRow> readUnproven(const std::string& path);

// The rows naming this configuration (a corner's process, temperature and supply, compared
// with the row's corner name read as the kit names corners).
std::vector<const UnprovenRow*> unprovenRowsFor(const std::vector<UnprovenRow>& rows, const std::string& library,
                                                const std::string& netlist, const std::string& models, bool stress,
                                                const std::string& process, double temperature, double vdd);

// `char`'s refusal: error 764 naming every row of the configuration and its measured value,
// and what would let the row leave. Returns when none names it.
void refuseUnproven(const std::vector<const UnprovenRow*>& rows, const std::string& listPath);

// Every row naming these devices (library, netlist kind, models, stress), at whatever corner:
// the same models are not proven at any corner `char` writes them at, only measured where the
// rows' corners are (issue 41: `--vdd 1.8` was refused and `--vdd 1.79` wrote the same devices
// with no word).
std::vector<const UnprovenRow*> unprovenRowsOfDevices(const std::vector<UnprovenRow>& rows, const std::string& library,
                                                      const std::string& netlist, const std::string& models,
                                                      bool stress);

// What `char` writes into the Liberty header of such devices, at every corner it writes them
// at, and warns with (765): "NOT PROVEN: these devices (hd plain netlists, combined models,
// stress on) miss their bounds where <list> measured them: U33 `layer 1 hd tt_025C_1v80 plain
// leakage_power` 81.62 %; ...". "" when no row names them.
std::string notProvenMark(const std::vector<const UnprovenRow*>& rows, const std::string& listPath);

// Per finding, the id of the row whose check text is the finding's `what` exactly ("" where
// none is).
std::vector<std::string> listedBy(const std::vector<Finding>& findings, const std::vector<UnprovenRow>& rows);

// A finding's result, given the row listing it (or ""): "pass", "fail" or "listed miss U1".
std::string resultWord(const Finding& f, const std::string& row);
// As the report prints it: "pass", "**FAIL**", "listed miss (U1)", and for a listed finding
// that passes "pass; listed as U1: its row can leave".
std::string resultText(const Finding& f, const std::string& row);

// The closing count: findings that pass, that miss while listed, and that fail unlisted.
struct CheckTally {
  size_t passed = 0, listed = 0, failed = 0;
  std::vector<std::string> listedRows;   // the rows behind the listed misses, each once
  std::vector<std::string> metNotes;     // "listed U1 passes: its row can leave (<what>: <value>)"
  // "N passed, M listed misses (not proven: rows U1, U2), K failed".
  std::string line() const;
};
CheckTally tally(const std::vector<Finding>& findings, const std::vector<std::string>& listed);

} // namespace obleff
