#include "sim/pool.hpp"
#include "util/error.hpp"

#include <atomic>
#include <sched.h>
#include <exception>
#include <mutex>
#include <thread>

namespace obleff {

int defaultJobs() {
  // The cores this process may run on, as nproc counts them (a taskset or a container's
  // cpuset is less than the machine's hardware_concurrency).
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof(set), &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
  unsigned n = std::thread::hardware_concurrency();
  return n ? static_cast<int>(n) : 2;
}

void runPool(std::vector<std::function<void()>> tasks, int jobs, const std::string& what) {
  if (tasks.empty()) return;
  jobs = std::max(1, std::min<int>(jobs, static_cast<int>(tasks.size())));
  std::atomic<size_t> next{0}, done{0};
  std::mutex m;
  std::vector<std::string> errors;
  std::exception_ptr firstError;
  auto worker = [&] {
    while (true) {
      size_t i = next++;
      if (i >= tasks.size()) return;
      try {
        tasks[i]();
      } catch (...) {
        std::lock_guard<std::mutex> lock(m);
        if (!firstError) firstError = std::current_exception();
        try { throw; } catch (const std::exception& e) { errors.push_back(e.what()); }
      }
      size_t d = ++done;
      if (tasks.size() > 1)
        logInfo(fmt::format("{}: {}/{} done", what, d, tasks.size()));
    }
  };
  std::vector<std::thread> threads;
  for (int i = 0; i < jobs; ++i) threads.emplace_back(worker);
  for (auto& t : threads) t.join();
  if (errors.size() > 1) {
    std::string all;
    for (const auto& e : errors) all += "\n  " + e;
    fail(190, "{}: {} of {} jobs failed:{}", what, errors.size(), tasks.size(), all);
  }
  if (firstError) std::rethrow_exception(firstError);
}

} // namespace obleff
