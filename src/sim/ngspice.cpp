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
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <mutex>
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
  std::string spiceinit = ctx.workDir + "/.spiceinit";
  if (!fs::exists(spiceinit))
    writeFileAtomic(spiceinit, readFile(ctx.kit->spinit) + "\n* obleff: the job pool owns the cores\nset num_threads=1\n");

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
      std::string deckPath = ctx.workDir + "/" + stem + ".sp";
      std::unique_ptr<NgspiceSession> session;
      auto openSession = [&] {
        session = ctx.sessions->take(sessionKey);
        if (session) return;
        // The session's deck: the circuit, then READY; points come on stdin.
        std::string loader = stem + "_session.sp";
        writeFileAtomic(ctx.workDir + "/" + loader, header + "echo \"OBLEFF_READY\"\n.endc\n.end\n");
        session = std::make_unique<NgspiceSession>(ctx.workDir, loader);
        std::lock_guard<std::mutex> lock(m);
        ++ctx.decksRun;
      };
      std::string text = header, log, crashedAt;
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
        Measures got;
        std::string tag = "OBLEFF " + std::to_string(pi) + " ";
        for (const auto& line : split(out, '\n')) {
          auto at = line.find(tag);
          if (at == std::string::npos) continue;
          auto tok = splitWhitespace(std::string_view(line).substr(at));
          if (tok.size() != 4) continue;
          auto v = parseSpiceNumber(tok[3]);
          if (v && std::isfinite(*v)) got[tok[2]] = *v;
        }
        PointResult& r = results[pi];
        r.deck = deckPath;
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
      writeFileAtomic(deckPath, text + footer);
      writeFileAtomic(ctx.workDir + "/" + stem + ".log", log);
      std::error_code rmEc;
      fs::remove(ctx.workDir + "/" + stem + "_session.sp", rmEc);
      if (!session->alive())
        fail(204, "ngspice failed on deck {} at point {} ({}); log: {}/{}.log", deckPath, crashedAt,
             session->exitReason(), ctx.workDir, stem);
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
