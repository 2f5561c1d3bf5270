#include "util/error.hpp"
#include <iostream>
#include <mutex>

namespace obleff {
namespace {
std::mutex& logMutex() { static std::mutex m; return m; }
bool& quietFlag() { static bool q = false; return q; }
}

void setQuiet(bool quiet) { quietFlag() = quiet; }

void logInfo(const std::string& msg) {
  if (quietFlag()) return;
  std::lock_guard<std::mutex> lock(logMutex());
  std::cerr << "obleff: " << msg << "\n";
}

void logWarn(int id, const std::string& msg) {
  std::lock_guard<std::mutex> lock(logMutex());
  std::cerr << "Warning " << id << ": " << msg << "\n";
}

} // namespace obleff
