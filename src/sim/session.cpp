#include "sim/session.hpp"
#include "util/error.hpp"
#include "util/process.hpp"

#include <cerrno>
#include <csignal>
#include <cstring>
#include <filesystem>
#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace obleff {

namespace {
const char* kReady = "OBLEFF_READY";
const char* kDone = "OBLEFF_DONE";

void writeAll(int fd, const std::string& s) {
  size_t off = 0;
  while (off < s.size()) {
    ssize_t n = ::write(fd, s.data() + off, s.size() - off);
    if (n < 0 && errno == EINTR) continue;
    if (n <= 0) return;   // the child died: readUntil sees EOF and says so
    off += static_cast<size_t>(n);
  }
}
} // namespace

NgspiceSession::NgspiceSession(const std::string& runDir, const std::string& deckFile)
    : runDir_(runDir), deck_(deckFile) {
  // Named here: a child that cannot exec ngspice would only say "exit 127".
  requireTool("ngspice");
  // A dead ngspice must show up as EOF on its pipe, not kill us on write.
  std::signal(SIGPIPE, SIG_IGN);
  int in[2], out[2];
  if (::pipe2(in, O_CLOEXEC) != 0 || ::pipe2(out, O_CLOEXEC) != 0)
    fail(206, "cannot create pipes for ngspice ({}) for deck {}", std::strerror(errno), deckFile);
  pid_t pid = ::fork();
  if (pid < 0) fail(207, "cannot start ngspice ({}) for deck {}", std::strerror(errno), deckFile);
  if (pid == 0) {
    ::dup2(in[0], 0);
    ::dup2(out[1], 1);
    ::dup2(out[1], 2);
    if (::chdir(runDir.c_str()) != 0) ::_exit(126);
    ::execlp("ngspice", "ngspice", "-p", deckFile.c_str(), static_cast<char*>(nullptr));
    ::_exit(127);
  }
  ::close(in[0]);
  ::close(out[1]);
  pid_ = pid;
  toChild_ = in[1];
  fromChild_ = out[0];
  std::string log = readUntil(kReady);
  if (!alive()) {
    // The destructor does not run for a constructor that throws: the pipes close here.
    ::close(toChild_);
    ::close(fromChild_);
    toChild_ = fromChild_ = -1;
    fail(208, "ngspice did not load deck {}/{} ({}):\n{}", runDir, deckFile, exitReason_,
         log.size() > 4000 ? log.substr(log.size() - 4000) : log);
  }
}

NgspiceSession::~NgspiceSession() {
  if (pid_ > 0) {
    writeAll(toChild_, "quit\n");
    ::close(toChild_);
    toChild_ = -1;
    // Its stdin closed, ngspice (or anything in its place) reads EOF and exits.
    reap();
  }
  if (toChild_ >= 0) ::close(toChild_);
  if (fromChild_ >= 0) ::close(fromChild_);
  removeRunDirIfSpent();
}

void NgspiceSession::removeRunDirIfSpent() {
  namespace fs = std::filesystem;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(runDir_, ec))
    if (e.path().filename() != ".spiceinit") return;   // a kept deck or log: the folder stays
  if (!ec) fs::remove_all(runDir_, ec);
}

void NgspiceSession::reap() {
  int status = 0;
  while (::waitpid(pid_, &status, 0) < 0 && errno == EINTR) {}
  if (WIFEXITED(status)) exitReason_ = "ngspice exited with status " + std::to_string(WEXITSTATUS(status));
  else if (WIFSIGNALED(status)) exitReason_ = "ngspice was killed by signal " + std::to_string(WTERMSIG(status));
  pid_ = -1;
}

std::string NgspiceSession::readUntil(const std::string& marker) {
  // The marker stands alone on its line (ngspice may print its prompt before it).
  char buf[65536];
  size_t scanFrom = 0;
  while (true) {
    size_t at = pending_.find(marker, scanFrom);
    while (at != std::string::npos) {
      size_t eol = pending_.find('\n', at);
      if (eol == std::string::npos) break;
      bool alone = pending_.compare(at, eol - at, marker) == 0 ||
                   (pending_.compare(at, marker.size(), marker) == 0 && pending_[at + marker.size()] == ' ' &&
                    pending_.compare(at + marker.size() + 1, eol - at - marker.size() - 1,
                                     std::to_string(serial_)) == 0);
      if (alone) {
        std::string got = pending_.substr(0, at);
        pending_.erase(0, eol + 1);
        return got;
      }
      at = pending_.find(marker, eol);
    }
    scanFrom = pending_.size() > marker.size() + 24 ? pending_.size() - marker.size() - 24 : 0;
    ssize_t n = ::read(fromChild_, buf, sizeof buf);
    if (n < 0 && errno == EINTR) continue;
    if (n <= 0) {
      // EOF before the marker: ngspice exited, or closed its output and lives on. The latter
      // would never answer again and a wait for its exit would never end: it is killed.
      // (A process on its way out closes its files before it can be waited for: killed then, its
      // own exit status or signal still shows, not ours.)
      int status = 0;
      if (::waitpid(pid_, &status, WNOHANG) == 0) {
        ::kill(pid_, SIGKILL);
        reap();
        if (exitReason_ == "ngspice was killed by signal " + std::to_string(SIGKILL))
          exitReason_ = "ngspice closed its output without exiting (killed)";
      } else {
        if (WIFEXITED(status)) exitReason_ = "ngspice exited with status " + std::to_string(WEXITSTATUS(status));
        else if (WIFSIGNALED(status)) exitReason_ = "ngspice was killed by signal " + std::to_string(WTERMSIG(status));
        pid_ = -1;
      }
      exitReason_ += " before printing " + marker + (marker == kDone ? " " + std::to_string(serial_) : "");
      std::string got;
      got.swap(pending_);
      return got;
    }
    pending_.append(buf, static_cast<size_t>(n));
  }
}

std::string NgspiceSession::runBlock(const std::string& block) {
  if (!alive())
    fail(933, "internal: a point was sent to the ngspice session of deck {}/{}, which had ended ({})", runDir_, deck_,
         exitReason_);
  ++serial_;
  writeAll(toChild_, block + "\necho \"" + kDone + " " + std::to_string(serial_) + "\"\n");
  return readUntil(kDone);
}

std::unique_ptr<NgspiceSession> SessionPool::take(const std::string& headerKey) {
  std::lock_guard<std::mutex> l(m_);
  for (size_t i = idle_.size(); i-- > 0;)
    if (idle_[i].key == headerKey) {
      auto s = std::move(idle_[i].session);
      idle_.erase(idle_.begin() + static_cast<long>(i));
      return s;
    }
  return nullptr;
}

void SessionPool::give(const std::string& headerKey, std::unique_ptr<NgspiceSession> s) {
  if (!s || !s->alive()) return;
  std::unique_ptr<NgspiceSession> closing;
  {
    std::lock_guard<std::mutex> l(m_);
    idle_.push_back({headerKey, std::move(s)});
    if (idle_.size() > maxIdle_) {
      closing = std::move(idle_.front().session);
      idle_.erase(idle_.begin());
    }
  }
  // `closing` quits its ngspice outside the lock.
}

} // namespace obleff
