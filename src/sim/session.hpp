// A persistent ngspice in pipe mode (`ngspice -p deck.sp`): the deck's circuit and the
// models load once, then point blocks (alterparam, reset, tran, meas, echo) are fed on
// stdin one at a time. Model loading is ~6 s against ~0.1 s a point, so the adaptive
// grid's many small rounds share one load per worker instead of one per round.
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
  // Starts ngspice in `workDir` on `deckFile` (a deck whose .control block echoes
  // OBLEFF_READY last) and waits for it. Throws naming the deck if it never gets there.
  NgspiceSession(const std::string& workDir, const std::string& deckFile);
  ~NgspiceSession();
  NgspiceSession(const NgspiceSession&) = delete;
  NgspiceSession& operator=(const NgspiceSession&) = delete;

  // Feeds one point block; returns everything ngspice printed for it. `alive` is false
  // afterwards if ngspice exited (then the output ends where it died).
  std::string runBlock(const std::string& block);
  bool alive() const { return pid_ > 0; }
  const std::string& deckFile() const { return deck_; }
  const std::string& exitReason() const { return exitReason_; }

private:
  std::string readUntil(const std::string& marker);
  void reap();
  pid_t pid_ = -1;
  int toChild_ = -1, fromChild_ = -1;
  std::string pending_;   // read but not yet returned
  std::string deck_, exitReason_;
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
