#include "verify/playback.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>

namespace obleff {

std::vector<PlaybackRow> readPlaybackRows(const std::string& csvPath) {
  const auto rows = readCsv(csvPath);
  if (rows.empty())
    fail(717, "check: layer 3: {} holds no arc: effort wrote no fit to play back, and no rows prove nothing; rerun "
              "`obleff effort` (its log names the arc it stopped on)", csvPath);
  std::vector<PlaybackRow> out;
  int n = 1;
  for (const auto& row : rows) {
    ++n;
    for (const char* name : {"library", "cell", "arc", "edge", "g", "p", "fit_residual", "heldout_worst"})
      if (!row.count(name) || trim(row.at(name)).empty())
        fail(715, "check: {}:{}: a row without {}: rerun `obleff effort`", csvPath, n, name);
    auto number = [&](const char* name) {
      auto v = parseSpiceNumber(trim(row.at(name)));
      if (!v || !std::isfinite(*v))
        fail(715, "check: {}:{}: {} '{}' is not a number: rerun `obleff effort`", csvPath, n, name, row.at(name));
      return *v;
    };
    out.push_back({row.at("library"), row.at("cell"), row.at("arc"), row.at("edge"), row.at("g"), row.at("p"),
                   number("fit_residual"), number("heldout_worst")});
  }
  return out;
}

} // namespace obleff
