// Errors and messages. Every user-facing message carries a numeric ID, as OpenSTA's do.
#pragma once
#include <stdexcept>
#include <string>
#include <fmt/format.h>

namespace obleff {

// A user-facing error: something named (cell, deck, file:line) and what to do.
class Error : public std::runtime_error {
public:
  Error(int id, const std::string& msg) : std::runtime_error(msg), id_(id) {}
  int id() const { return id_; }
private:
  int id_;
};

template <typename... Args>
[[noreturn]] void fail(int id, fmt::format_string<Args...> f, Args&&... args) {
  throw Error(id, fmt::format(f, std::forward<Args>(args)...));
}

// Logs go to stderr; results go to files or stdout.
void logInfo(const std::string& msg);
void logWarn(int id, const std::string& msg);
void setQuiet(bool quiet);

} // namespace obleff
