// ngspice runs: the points of a sweep go to persistent ngspice sessions (sim/session.hpp),
// one per worker, that load the deck's circuit and models once; results come back as
// "OBLEFF <point> <measure> <value>" lines. Each worker also writes its points as a batch
// deck (`ngspice deck.sp` reruns them) for the error messages and --keep-decks.
#pragma once
#include "sim/cache.hpp"
#include "sim/deck_template.hpp"
#include "sim/jobserver.hpp"
#include "sim/session.hpp"
#include <memory>
#include <string>
#include <vector>

namespace obleff {

struct Kit;

std::string ngspiceVersion();   // error if ngspice is not on PATH

struct SimPoint {
  std::string id;                        // human label: "A_to_Y rise slew=1e-11 load=2e-15"
  Params params;                         // fills the point block
  std::vector<std::string> measures;     // names every point must report
};

struct Sweep {
  std::string templateName;              // templates/<name>.sp
  Params common;                         // fills header, point block and footer
  std::vector<SimPoint> points;
  std::string label;                     // deck file stem: [A-Za-z0-9_] only
};

struct PointResult {
  bool ok = false;
  Measures values;
  std::string problem;                   // why not ok: missing measure, run failure
  std::string deck;                      // the deck that ran it (kept on failure)
  bool cached = false;
  // ngspice said every DC method failed ("source stepping failed") and went on from
  // whatever state it had: callers that start a transient from the DC point refuse it.
  bool dcFailed = false;
};

struct SimContext {
  const Kit* kit = nullptr;
  Cache* cache = nullptr;
  int jobs = 1;
  std::string workDir;                   // decks and logs; failed decks stay here
  bool keepDecks = false;
  // Sessions kept between sweeps of the same circuit; a copy of the context shares them.
  std::shared_ptr<SessionPool> sessions = std::make_shared<SessionPool>();
  // make's jobserver, when char's Makefile runs this process: a point runs only in a slot.
  std::shared_ptr<CpuSlots> slots;
  long simulatedPoints = 0;              // counters of this context
  long decksRun = 0;                     // ngspice sessions started (model loads)
};

// The measures of point `point` in what ngspice printed for it: its lines
// "OBLEFF <point> <measure> <value>" (after ngspice's prompt; the echoed commands are not results).
// A measure whose `.meas` failed (ngspice: "Error: &<name>: no such variable.", an empty value)
// is left out, for the caller (a retry, or error 205 naming it). Error 931 for a result line that
// is not one of those (a token missing or extra, another point's number, a measure twice), 932
// for a value that is not a finite number (nan, inf, a word): each names the deck and the point.
Measures parseResultLines(const std::string& out, size_t point, const std::string& deck, const std::string& pointId);

// Runs every point not in the cache, over the pool. Never throws for a point's own
// failure (the caller decides: retry with a longer stop time, or error); throws for
// a deck that could not run at all, after keeping what finished.
std::vector<PointResult> runSweep(const Sweep& sweep, SimContext& ctx);

// Deletes the decks and logs of accepted results (unless --keep-decks). Callers call it
// once they have judged every point: a deck that an error names stays on disk.
void releaseDecks(const std::vector<PointResult>& results, const SimContext& ctx);

// Transient decks (arc, input energy, three-state): a point whose DC operating point failed
// (PointResult::dcFailed) runs again with its deck's `gmin=` (in common "sim_options") 1000x
// larger, up to 1e-12 S, until its DC converges; each such point is named in a warning (296)
// with the gmin it took. At ss -40 C, 1.44 V the off stack of nor2_1 with both inputs high leaves
// a node that GIDL (~1e-13 A) drives beyond its rail, where only junctions of ~1e-22 A saturation
// current hold it: Newton and both steppings fail below gmin 1e-14 S, which is ~1e-13 A on a
// node there against switching currents of ~1e-4 A. A point still failing at 1e-12 S stays failed.
void retryDcFailures(const Sweep& sweep, std::vector<PointResult>& results, SimContext& ctx);

// Throws naming deck and point for the first point that is not ok.
void requireAll(const Sweep& sweep, const std::vector<PointResult>& results);

} // namespace obleff
