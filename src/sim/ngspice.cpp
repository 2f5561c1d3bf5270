#include "sim/ngspice.hpp"
#include <regex>
#include "kit/kit.hpp"
#include "sim/hash.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/text.hpp"

#include <array>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <mutex>
#include <optional>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

namespace obleff {
namespace fs = std::filesystem;

std::string ngspiceVersion() {
  static std::once_flag once;
  static std::string version;
  static std::string error;
  requireTool("ngspice");
  std::call_once(once, [] {
    auto [code, out] = runCommand("ngspice -v </dev/null");
    for (const auto& line : split(out, '\n'))
      if (line.find("ngspice-") != std::string::npos) { version = trim(line); break; }
    if (version.empty())
      error = "ngspice not found or not working (exit " + std::to_string(code) +
              "): install ngspice (45 or newer) and put it on PATH";
  });
  if (!error.empty()) fail(201, "{}", error);
  return version;
}

namespace {

// ngspice's prompt in pipe mode ("ngspice 12 -> "), before the command it echoes or an output line.
std::string_view withoutPrompt(std::string_view line) {
  while (line.rfind("ngspice ", 0) == 0) {
    size_t i = 8;
    while (i < line.size() && std::isdigit(static_cast<unsigned char>(line[i]))) ++i;
    if (i == 8 || line.compare(i, 4, " -> ") != 0) break;
    line.remove_prefix(i + 4);
  }
  return line;
}

} // namespace

Measures parseResultLines(const std::string& out, size_t point, const std::string& deck, const std::string& pointId) {
  Measures got;
  const std::string where = fmt::format("deck {} point {} ({})", deck, point, pointId);
  for (const auto& raw : split(out, '\n')) {
    const std::string trimmed = trim(raw);
    const std::string_view line = withoutPrompt(trimmed);
    // The command's own echo ("echo \"OBLEFF ...") is not a result; a result line starts with the tag.
    if (line.rfind("OBLEFF ", 0) != 0) continue;
    auto tok = splitWhitespace(line);
    // A `.meas` that failed leaves no vector: ngspice says so and echoes an empty value. That
    // measure stays missing, for the caller's retry or error 205, never a number.
    bool measureFailed = tok.size() == 3 &&
                         out.find("Error: &" + tok[2] + ": no such variable.") != std::string::npos;
    if (measureFailed && tok[1] == std::to_string(point)) continue;
    if (tok.size() != 4 || tok[1] != std::to_string(point) || got.count(tok[2]))
      fail(931, "ngspice printed a malformed result line on {}: \"{}\" (expected one \"OBLEFF {} <measure> <value>\" "
                "per measure); fix the deck template's echo lines",
           where, std::string(line), point);
    auto v = parseSpiceNumber(tok[3]);
    if (!v || !std::isfinite(*v))
      fail(932, "ngspice printed {} = \"{}\", not a finite number, on {}: the measurement is undefined there (a "
                "0/0, a log of 0 or a diverged run); fix the deck or the point",
           tok[2], tok[3], where);
    got[tok[2]] = *v;
  }
  return got;
}

std::vector<PointResult> runSweep(const Sweep& sweep, SimContext& ctx) {
  if (!ctx.kit || !ctx.cache) fail(202, "internal: simulation context without kit or cache");
  DeckTemplate t = loadDeckTemplate(sweep.templateName);
  Params common = sweep.common;
  common["model_lib"] = ctx.kit->modelLib;
  std::string header = fillTemplate(t.header, common, t.path);
  std::string footer = fillTemplate(t.footer, common, t.path);
  std::string salt = hashModelFiles(ctx.kit->modelLib) + "\n" + ngspiceVersion() + "\n";

  std::vector<PointResult> results(sweep.points.size());
  std::vector<std::string> keys(sweep.points.size());
  std::vector<std::string> blocks(sweep.points.size());
  std::vector<size_t> todo;
  for (size_t i = 0; i < sweep.points.size(); ++i) {
    Params p = common;
    for (const auto& [k, v] : sweep.points[i].params) p[k] = v;
    p["point"] = "@";
    std::string keyText = header + fillTemplate(t.pointBlock, p, t.path) + footer;
    keys[i] = hashText(salt + keyText);
    p["point"] = std::to_string(i);
    blocks[i] = fillTemplate(t.pointBlock, p, t.path);
    if (auto m = ctx.cache->get(keys[i])) {
      bool complete = true;
      for (const auto& name : sweep.points[i].measures) complete = complete && m->count(name);
      if (complete) {
        results[i].ok = true;
        results[i].values = *m;
        results[i].cached = true;
        results[i].deck = "(a cached point: run with an empty --cache to write its deck)";
        continue;
      }
    }
    todo.push_back(i);
  }
  if (todo.empty()) return results;

  std::error_code ec;
  fs::create_directories(ctx.workDir, ec);
  if (ec) fail(203, "cannot create work directory {}: {}", ctx.workDir, ec.message());
  // The kit's spinit beside the deck makes loading several times faster. One OpenMP
  // thread per ngspice: the pool already runs one ngspice per core, and ngspice's own
  // threads on top made 8 parallel runs 8-17x slower here (measured: 94-200 s against
  // 11.7 s for 8 copies of one deck on 8 cores).
  const std::string spiceinit =
      readFile(ctx.kit->spinit) + "\n* obleff: the job pool owns the cores\nset num_threads=1\n";
  static std::atomic<long> runSerial{0};

  // Workers take points from one queue (their costs differ by decades), each on its own
  // session; a session whose circuit matches an idle one's is reused, models and all.
  const std::string sessionKey = hashText(header);
  // A worker per 8 points at most: a session loads the models in ~5 s, as long as 16-50
  // points take at 1.8 V (bench_sim), so a 5-point convergence rerun on 5 sessions spent
  // 25 core-s loading for ~1 s of simulation.
  const size_t workers = std::min((todo.size() + 7) / 8, static_cast<size_t>(std::max(1, ctx.jobs)));
  std::atomic<size_t> next{0};
  static std::atomic<long> deckSerial{0};
  std::mutex m;
  std::vector<std::function<void()>> tasks;
  for (size_t w = 0; w < workers; ++w) {
    tasks.push_back([&] {
      std::string stem = fmt::format("{}_{}_{}", sweep.label, ::getpid(), deckSerial++);
      std::string deckPath;   // in the session's run folder, once it has one
      std::unique_ptr<NgspiceSession> session;
      auto openSession = [&] {
        session = ctx.sessions->take(sessionKey);
        if (!session) {
          // A run folder per session: its own .spiceinit, decks and logs; only the cache is shared.
          std::string runDir = fmt::format("{}/run_{}_{}", ctx.workDir, ::getpid(), runSerial++);
          std::error_code dirEc;
          fs::create_directories(runDir, dirEc);
          if (dirEc) fail(203, "cannot create the run folder {}: {}", runDir, dirEc.message());
          writeFileAtomic(runDir + "/.spiceinit", spiceinit);
          // The session's deck: the circuit, then READY; points come on stdin.
          const std::string loader = stem + "_session.sp";
          writeFileAtomic(runDir + "/" + loader, header + "echo \"OBLEFF_READY\"\n.endc\n.end\n");
          session = std::make_unique<NgspiceSession>(runDir, loader);
          // Loaded: the loader is not read again (one that failed to load stays, named by 208).
          std::error_code rmEc;
          fs::remove(runDir + "/" + loader, rmEc);
          std::lock_guard<std::mutex> lock(m);
          ++ctx.decksRun;
        }
        deckPath = session->runDir() + "/" + stem + ".sp";
      };
      std::string text = header, log, crashedAt;
      std::optional<Error> garbled;   // a result line that did not parse: an error once the deck is written
      while (true) {
        // A slot first (make's jobserver, if any), then a point: a waiting worker holds none.
        CpuSlots::Slot slot = ctx.slots ? ctx.slots->acquire() : CpuSlots::Slot();
        size_t i = next++;
        if (i >= todo.size()) break;
        if (!session) openSession();   // only once there is a point to run: loading costs ~6 s
        size_t pi = todo[i];
        text += blocks[pi];
        std::string out = session->runBlock(blocks[pi]);
        log += out;
        PointResult& r = results[pi];
        r.deck = deckPath;
        Measures got;
        try {
          got = parseResultLines(out, pi, deckPath, sweep.points[pi].id);
        } catch (const Error& e) {
          garbled = e;
          r.problem = e.what();
          break;
        }
        r.values = got;
        // Every DC method failed unless the transient operating point (every deck's `optran`
        // fallback, run long enough to settle a cold node) then finished: once for each failure
        // (a point of the arc deck runs two transients, each from its own DC point).
        auto count = [&out](const char* what) {
          size_t n = 0;
          for (size_t at = out.find(what); at != std::string::npos; at = out.find(what, at + 1)) ++n;
          return n;
        };
        r.dcFailed = count("source stepping failed") > count("Transient op finished successfully");
        std::string missing;
        for (const auto& name : sweep.points[pi].measures)
          if (!r.values.count(name)) missing += (missing.empty() ? "" : ", ") + name;
        if (missing.empty()) {
          r.ok = true;
          // Cached at once: a later crash loses no finished point (a failed DC point never:
          // read back, it would lose its flag).
          if (!r.dcFailed) ctx.cache->put(keys[pi], r.values, sweep.label + " " + sweep.points[pi].id);
          std::lock_guard<std::mutex> lock(m);
          ++ctx.simulatedPoints;
        } else {
          r.problem = "no value for " + missing;
        }
        if (!session->alive()) {
          r.problem = session->exitReason() + " while running this point";
          r.ok = false;
          crashedAt = sweep.points[pi].id;
          break;
        }
      }
      if (!session) return;
      const std::string logPath = session->runDir() + "/" + stem + ".log";
      writeFileAtomic(deckPath, text + footer);
      writeFileAtomic(logPath, log);
      if (garbled) throw *garbled;
      if (!session->alive())
        fail(204, "ngspice stopped answering deck {} at point {} ({}): its answer to that point is cut short; "
                  "log: {}", deckPath, crashedAt, session->exitReason(), logPath);
      ctx.sessions->give(sessionKey, std::move(session));
    });
  }
  runPool(std::move(tasks), ctx.jobs, sweep.label);
  return results;
}

void releaseDecks(const std::vector<PointResult>& results, const SimContext& ctx) {
  if (ctx.keepDecks) return;
  std::set<std::string> decks;
  for (const auto& r : results)
    if (!r.deck.empty() && !r.cached) decks.insert(r.deck);
  for (const auto& d : decks) {
    std::error_code ec;
    fs::remove(d, ec);
    fs::remove(d.substr(0, d.size() - 3) + ".log", ec);
  }
}

void retryDcFailures(const Sweep& sweep, std::vector<PointResult>& results, SimContext& ctx) {
  static const std::regex gminRe("gmin=([0-9.eE+-]+)");
  std::smatch m;
  const std::string& options = sweep.common.at("sim_options");
  if (!std::regex_search(options, m, gminRe))
    fail(206, "internal: {} has no gmin= in its options '{}'", sweep.label, options);
  double gmin = std::stod(m[1]);
  int step = 0;
  for (;;) {
    std::vector<size_t> again;
    for (size_t i = 0; i < results.size(); ++i)
      if (results[i].dcFailed) again.push_back(i);
    gmin *= 1e3;
    if (again.empty() || gmin > 1e-12 * (1 + 1e-9)) return;
    Sweep retry = sweep;
    retry.common["sim_options"] = std::regex_replace(options, gminRe, fmt::format("gmin={:g}", gmin));
    retry.label += "__dcgmin" + std::to_string(++step);
    retry.points.clear();
    for (size_t i : again) retry.points.push_back(sweep.points[i]);
    auto second = runSweep(retry, ctx);
    for (size_t j = 0; j < again.size(); ++j)
      if (!second[j].dcFailed) {
        logWarn(296, fmt::format("{} point {}: its DC operating point converged only with gmin={:g} S (the "
                                 "corner's {}); deck {}", sweep.label, sweep.points[again[j]].id, gmin, m[1].str(),
                                 second[j].deck));
        results[again[j]] = second[j];
      }
  }
}

void requireAll(const Sweep& sweep, const std::vector<PointResult>& results) {
  for (size_t i = 0; i < results.size(); ++i)
    if (!results[i].ok)
      fail(205, "simulation failed: {} point {} ({}): {}; deck {}", sweep.label, i, sweep.points[i].id,
           results[i].problem, results[i].deck);
}

} // namespace obleff
