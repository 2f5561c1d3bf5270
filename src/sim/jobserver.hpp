// CPU slots shared with GNU make's jobserver. `obleff char` runs one make job per cell;
// cells differ ~10x in cost, so a fixed share of cores per cell leaves cores idle while the
// last cells run. Under make (MAKEFLAGS names a jobserver), a point is simulated only
// while its worker holds a slot: the process's own (make gave it one to start) or a token
// read from the jobserver, written back when the point is done. Every cell may then use
// every core and the machine still runs at most `make -j` ngspice at once. Outside make
// there is no limit beyond the caller's own --jobs.
#pragma once
#include <memory>
#include <mutex>
#include <string>

namespace obleff {

class CpuSlots {
public:
  // From MAKEFLAGS (--jobserver-auth=fifo:PATH, or R,W file descriptors); none if absent.
  static std::shared_ptr<CpuSlots> fromEnvironment();
  ~CpuSlots();
  CpuSlots(const CpuSlots&) = delete;
  CpuSlots& operator=(const CpuSlots&) = delete;

  // A held slot; released (its token written back) when it goes out of scope.
  class Slot {
  public:
    Slot() = default;
    Slot(Slot&& o) noexcept : owner_(o.owner_), token_(o.token_) { o.owner_ = nullptr; }
    Slot& operator=(Slot&&) = delete;
    ~Slot();
  private:
    friend class CpuSlots;
    CpuSlots* owner_ = nullptr;
    int token_ = -1;   // -1: the process's own slot
  };
  // Blocks until a slot is free.
  Slot acquire();
  bool limited() const { return readFd_ >= 0; }

private:
  CpuSlots() = default;
  void release(int token);
  int readFd_ = -1, writeFd_ = -1;   // one descriptor of our own (non-blocking)
  std::mutex m_;
  bool ownSlotFree_ = true;
};

// This process's slots (read from MAKEFLAGS once): the jobserver belongs to the process.
std::shared_ptr<CpuSlots> processCpuSlots();

} // namespace obleff
