// A job pool over the machine's cores: runs tasks, reports progress on stderr,
// and rethrows the first failure only after every task has finished (finished work is kept).
#pragma once
#include <functional>
#include <string>
#include <vector>

namespace obleff {

int defaultJobs();   // nproc: the cores this process may run on
void runPool(std::vector<std::function<void()>> tasks, int jobs, const std::string& what);

} // namespace obleff
