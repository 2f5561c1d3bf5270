#include "util/process.hpp"
#include <sstream>
#include "util/error.hpp"

#include <array>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace obleff {

namespace {
// Where each tool comes from, as the fix the error names (scripts/setup.sh installs the packages).
std::string howToGet(const std::string& tool) {
  static const std::map<std::string, std::string> from = {
      {"ngspice", "install the Debian package ngspice (apt-get install ngspice; 45 or newer)"},
      {"yosys", "install the Debian package yosys (apt-get install yosys)"},
      {"iverilog", "install the Debian package iverilog (apt-get install iverilog)"},
      {"vvp", "install the Debian package iverilog (apt-get install iverilog), which holds vvp"},
      {"gnuplot", "install the Debian package gnuplot-nox (apt-get install gnuplot-nox)"},
      {"make", "install the Debian package make (apt-get install make)"},
      {"sta", "OpenSTA comes with the chip machine (/usr/local/bin/sta): run on it, or put its sta on PATH"},
      {"magic", "Magic comes with the chip machine (/usr/local/bin/magic; Debian 13 has no package): run on it, "
                "or put its magic on PATH"}};
  auto it = from.find(tool);
  return it != from.end() ? it->second : "install it and put it on PATH";
}
} // namespace

void requireTool(const std::string& tool) {
  const char* path = std::getenv("PATH");
  std::string dirs = path ? path : "";
  size_t from = 0;
  while (from <= dirs.size()) {
    size_t to = dirs.find(':', from);
    if (to == std::string::npos) to = dirs.size();
    // An empty PATH entry means the current folder, as the shell reads it.
    std::string dir = to > from ? dirs.substr(from, to - from) : ".";
    std::string file = dir + "/" + tool;
    struct stat st;
    if (::stat(file.c_str(), &st) == 0 && S_ISREG(st.st_mode) && ::access(file.c_str(), X_OK) == 0) return;
    from = to + 1;
  }
  fail(930, "{} is not on PATH (PATH={}): {}", tool, path ? path : "(unset)", howToGet(tool));
}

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
    if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0 || line.rfind("ERROR", 0) == 0) bad.push_back(line);
  return bad;
}

} // namespace obleff
