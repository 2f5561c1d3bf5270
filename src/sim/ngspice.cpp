#include "sim/ngspice.hpp"
#include "kit/kit.hpp"
#include "sim/hash.hpp"
#include "sim/pool.hpp"
#include "util/error.hpp"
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

namespace obleff {
namespace fs = std::filesystem;

namespace {

// Runs a shell command, returns its combined output and exit status.
std::pair<int, std::string> runCommand(const std::string& cmd) {
  std::string out;
  FILE* p = ::popen((cmd + " 2>&1").c_str(), "r");
  if (!p) fail(200, "cannot start: {}", cmd);
  std::array<char, 65536> buf;
  size_t n;
  while ((n = std::fread(buf.data(), 1, buf.size(), p)) > 0) out.append(buf.data(), n);
  int status = ::pclose(p);
  int code = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
  return {code, out};
}

} // namespace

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
        continue;
      }
    }
    todo.push_back(i);
  }
  if (todo.empty()) return results;

  std::error_code ec;
  fs::create_directories(ctx.workDir, ec);
  if (ec) fail(203, "cannot create work directory {}: {}", ctx.workDir, ec.message());
  // The kit's spinit beside the deck makes loading several times faster.
  std::string spiceinit = ctx.workDir + "/.spiceinit";
  if (!fs::exists(spiceinit)) writeFileAtomic(spiceinit, readFile(ctx.kit->spinit));

  size_t nDecks = std::max<size_t>(std::min<size_t>(todo.size(), static_cast<size_t>(std::max(1, ctx.jobs))),
                                   (todo.size() + ctx.maxPointsPerDeck - 1) / ctx.maxPointsPerDeck);
  std::vector<std::vector<size_t>> decks(nDecks);
  for (size_t k = 0; k < todo.size(); ++k) decks[k % nDecks].push_back(todo[k]);

  static std::atomic<long> deckSerial{0};
  std::mutex m;
  std::vector<std::function<void()>> tasks;
  for (auto& members : decks) {
    tasks.push_back([&, members] {
      std::string stem = fmt::format("{}_{}_{}", sweep.label, ::getpid(), deckSerial++);
      std::string deckPath = ctx.workDir + "/" + stem + ".sp";
      std::string text = header;
      for (size_t i : members) text += blocks[i];
      text += footer;
      writeFileAtomic(deckPath, text);
      auto [code, out] = runCommand("cd " + shellQuote(ctx.workDir) + " && ngspice " +
                                    shellQuote(stem + ".sp") + " </dev/null");
      std::map<size_t, Measures> got;
      for (const auto& line : split(out, '\n')) {
        if (!startsWith(line, "OBLEFF ")) continue;
        auto tok = splitWhitespace(line);
        if (tok.size() != 4) continue;
        auto v = parseSpiceNumber(tok[3]);
        if (!v || !std::isfinite(*v)) continue;
        got[std::stoul(tok[1])][tok[2]] = *v;
      }
      {
        std::lock_guard<std::mutex> lock(m);
        ++ctx.decksRun;
      }
      for (size_t i : members) {
        PointResult& r = results[i];
        r.deck = deckPath;
        r.values = got[i];
        std::string missing;
        for (const auto& name : sweep.points[i].measures)
          if (!r.values.count(name)) missing += (missing.empty() ? "" : ", ") + name;
        if (missing.empty()) {
          r.ok = true;
          ctx.cache->put(keys[i], r.values, sweep.label + " " + sweep.points[i].id);
          std::lock_guard<std::mutex> lock(m);
          ++ctx.simulatedPoints;
        } else {
          r.problem = "no value for " + missing;
        }
      }
      writeFileAtomic(ctx.workDir + "/" + stem + ".log", out);
      if (code != 0 && got.empty())
        fail(204, "ngspice failed on deck {} (exit {}); log: {}/{}.log", deckPath, code, ctx.workDir, stem);
    });
  }
  runPool(std::move(tasks), ctx.jobs, sweep.label);
  return results;
}

void releaseDecks(const std::vector<PointResult>& results, const SimContext& ctx) {
  if (ctx.keepDecks) return;
  std::set<std::string> decks;
  for (const auto& r : results)
    if (!r.deck.empty()) decks.insert(r.deck);
  for (const auto& d : decks) {
    std::error_code ec;
    fs::remove(d, ec);
    fs::remove(d.substr(0, d.size() - 3) + ".log", ec);
  }
}

void requireAll(const Sweep& sweep, const std::vector<PointResult>& results) {
  for (size_t i = 0; i < results.size(); ++i)
    if (!results[i].ok)
      fail(205, "simulation failed: {} point {} ({}): {}; deck {}", sweep.label, i, sweep.points[i].id,
           results[i].problem, results[i].deck);
}

} // namespace obleff
