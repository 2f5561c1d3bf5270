// A persistent ngspice in pipe mode (`ngspice -p deck.sp`): the deck's circuit and the
// models load once, then point blocks (alterparam, reset, tran, meas, echo) are fed on
// stdin one at a time. Model loading is ~6 s against ~0.1 s a point, so the adaptive
// grid's many small rounds share one load per worker instead of one per round.
//
// A session never waits on a clock (no wall-clock time-outs): it ends on what it can see.
// ngspice exiting, or closing its output, is EOF on the pipe; a process that closed its output
// but lives on is killed, so EOF always ends the session (its deck named by error 204 or 208).
// What bounds ngspice's own work on a block is counted by ngspice itself: every DC operating
// point stops after itl1 Newton iterations (5000 in obleff's options, char/arc_sim.cpp), then
// its gmin and source stepping after their own step counts; every transient point after itl4
// iterations (ngspice's 10), with the step cut until it is below delmin = 1e-11 x the step cap,
// where ngspice aborts ("timestep too small"), so a transient takes at most tstop / delmin steps;
// an .ac or .op is a fixed count of solves. Each block then ends, answered or failed.
#pragma once
#include <chrono>
#include <map>
#include <memory>
#include <mutex>
#include <string>
#include <vector>
#include <sys/types.h>

namespace obleff {

class NgspiceSession {
public:
  // Starts ngspice in `runDir`, the session's own run folder (its .spiceinit, its decks and
  // logs: nothing but the cache is shared between sessions), on `deckFile` there (a deck whose
  // .control block echoes OBLEFF_READY last) and waits for it. Throws naming the deck if it
  // never gets there (208), or ngspice is not on PATH (930). Closing the session removes the
  // folder when nothing but its .spiceinit is left in it (a kept deck keeps it, to rerun).
  NgspiceSession(const std::string& runDir, const std::string& deckFile);
  ~NgspiceSession();
  NgspiceSession(const NgspiceSession&) = delete;
  NgspiceSession& operator=(const NgspiceSession&) = delete;

  // Feeds one point block; returns everything ngspice printed for it. `alive` is false
  // afterwards if ngspice exited or closed its output before the block's end marker (then the
  // output ends where it stopped, and exitReason says how). Error 933 on a session that ended.
  std::string runBlock(const std::string& block);
  bool alive() const { return pid_ > 0; }
  const std::string& deckFile() const { return deck_; }
  const std::string& runDir() const { return runDir_; }
  const std::string& exitReason() const { return exitReason_; }

private:
  std::string readUntil(const std::string& marker);
  void reap();
  void removeRunDirIfSpent();
  pid_t pid_ = -1;
  int toChild_ = -1, fromChild_ = -1;
  std::string pending_;   // read but not yet returned
  std::string runDir_, deck_, exitReason_;
  long serial_ = 0;
};

// Idle sessions by the text of their deck header: a sweep whose circuit is the same
// as a finished one takes its session instead of loading the models again.
class SessionPool {
public:
  explicit SessionPool(size_t maxIdle = 16) : maxIdle_(maxIdle) {}
  std::unique_ptr<NgspiceSession> take(const std::string& headerKey);
  void give(const std::string& headerKey, std::unique_ptr<NgspiceSession> s);

private:
  struct Idle { std::string key; std::unique_ptr<NgspiceSession> session; };
  std::mutex m_;
  std::vector<Idle> idle_;   // oldest first
  size_t maxIdle_;
};

} // namespace obleff
