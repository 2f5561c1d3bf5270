#include "util/process.hpp"
#include <sstream>
#include "util/error.hpp"

#include <array>
#include <cstdio>
#include <sys/wait.h>

namespace obleff {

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

std::vector<std::string> toolComplaints(const std::string& output) {
  std::vector<std::string> bad;
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) bad.push_back(line);
  return bad;
}

} // namespace obleff
