// Running a tool (ngspice -v, yosys) and collecting what it printed.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace obleff {

// The tools obleff runs, each as the error that names it says how to get it: ngspice, yosys,
// iverilog (and its vvp), gnuplot and make are Debian packages (scripts/setup.sh installs them);
// OpenSTA's sta and Magic come with the chip machine. Error 930 when `tool` is not an executable
// file in a folder of PATH: a check that cannot run fails, it never passes or skips.
void requireTool(const std::string& tool);

// Runs a shell command; returns its exit status and its stdout and stderr together.
std::pair<int, std::string> runCommand(const std::string& cmd);

// The lines of a tool's output that start with Warning, Error or ERROR (OpenSTA's and Yosys's
// conventions; Yosys stops with `ERROR: ...`): any one fails a consumer check, and the first
// names why in the check's report.
std::vector<std::string> toolComplaints(const std::string& output);

} // namespace obleff
