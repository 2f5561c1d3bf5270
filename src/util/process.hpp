// Running a tool (ngspice -v, yosys) and collecting what it printed.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace obleff {

// Runs a shell command; returns its exit status and its stdout and stderr together.
std::pair<int, std::string> runCommand(const std::string& cmd);

// The lines of a tool's output that start with Warning or Error (OpenSTA's and Yosys's
// convention): any one fails a consumer check.
std::vector<std::string> toolComplaints(const std::string& output);

} // namespace obleff
