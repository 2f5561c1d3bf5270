#include "sim/jobserver.hpp"
#include "util/error.hpp"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <poll.h>
#include <unistd.h>

namespace obleff {

std::shared_ptr<CpuSlots> CpuSlots::fromEnvironment() {
  std::shared_ptr<CpuSlots> s(new CpuSlots());
  const char* flags = std::getenv("MAKEFLAGS");
  if (!flags) return s;
  std::string f = flags;
  const std::string key = "--jobserver-auth=";
  auto at = f.rfind(key);   // the innermost make's, when makes nest
  if (at == std::string::npos) return s;
  std::string auth = f.substr(at + key.size());
  auth = auth.substr(0, auth.find(' '));
  // A descriptor of our own, non-blocking (a fresh open, so the flag is ours alone): a
  // worker waiting for a token must also see this process's own slot come free.
  std::string path;
  if (auth.rfind("fifo:", 0) == 0) {
    path = auth.substr(5);
  } else {
    auto comma = auth.find(',');
    if (comma == std::string::npos) return s;
    int r = std::atoi(auth.substr(0, comma).c_str()), w = std::atoi(auth.substr(comma + 1).c_str());
    // make closes the descriptors for recipes it does not take for a make: check they are open.
    if (r < 0 || w < 0 || ::fcntl(r, F_GETFD) < 0 || ::fcntl(w, F_GETFD) < 0) return s;
    path = "/proc/self/fd/" + std::to_string(r);
  }
  int fd = ::open(path.c_str(), O_RDWR | O_NONBLOCK | O_CLOEXEC);
  if (fd < 0) {
    logWarn(195, "MAKEFLAGS names jobserver " + auth + ", which cannot be opened: running without it");
    return s;
  }
  s->readFd_ = s->writeFd_ = fd;
  return s;
}

CpuSlots::~CpuSlots() {
  if (readFd_ >= 0) ::close(readFd_);
}

CpuSlots::Slot CpuSlots::acquire() {
  Slot s;
  if (!limited()) return s;   // no jobserver: the caller's --jobs is the limit
  unsigned char c = 0;
  while (true) {
    {
      std::lock_guard<std::mutex> lock(m_);
      if (ownSlotFree_) {
        ownSlotFree_ = false;
        s.owner_ = this;
        s.token_ = -1;
        return s;
      }
    }
    ssize_t n = ::read(readFd_, &c, 1);
    if (n == 1) break;
    if (n < 0 && (errno == EAGAIN || errno == EINTR)) {
      pollfd p{readFd_, POLLIN, 0};
      ::poll(&p, 1, 50);
      continue;
    }
    fail(196, "reading a token from make's jobserver failed ({}): run char again without MAKEFLAGS",
         n == 0 ? "end of file" : std::string(std::strerror(errno)));
  }
  s.owner_ = this;
  s.token_ = c;
  return s;
}

void CpuSlots::release(int token) {
  if (token < 0) {
    std::lock_guard<std::mutex> lock(m_);
    ownSlotFree_ = true;
    return;
  }
  unsigned char c = static_cast<unsigned char>(token);
  while (::write(writeFd_, &c, 1) < 0 && errno == EINTR) {
  }
}

CpuSlots::Slot::~Slot() {
  if (owner_) owner_->release(token_);
}

std::shared_ptr<CpuSlots> processCpuSlots() {
  static std::shared_ptr<CpuSlots> slots = CpuSlots::fromEnvironment();
  return slots;
}

} // namespace obleff
