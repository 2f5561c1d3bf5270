// Running a tool (ngspice -v, yosys) and collecting what it printed.
#pragma once
#include <string>
#include <utility>

namespace obleff {

// Runs a shell command; returns its exit status and its stdout and stderr together.
std::pair<int, std::string> runCommand(const std::string& cmd);

} // namespace obleff
