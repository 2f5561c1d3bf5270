#include "verify/plot.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cstdlib>
#include <filesystem>

namespace obleff {

namespace {
bool haveGnuplot() { return std::system("command -v gnuplot >/dev/null 2>&1") == 0; }

std::string escape(const std::string& s) {
  std::string r;
  for (char c : s) { if (c == '"' || c == '\\') r += '\\'; r += c; }
  return r;
}

void runGnuplot(const std::string& script, const std::string& png) {
  std::string gp = png.substr(0, png.size() - 4) + ".gp";
  writeFileAtomic(gp, script);
  if (std::system(("gnuplot " + shellQuote(gp) + " 2>/dev/null").c_str()) != 0)
    fail(320, "gnuplot failed on {}", gp);
}
// gnuplot data blocks, one per series (selected by `index`).
std::string seriesData(const std::vector<PlotSeries>& series) {
  std::string data;
  for (const auto& s : series) {
    data += "# " + s.title + "\n";
    for (size_t i = 0; i < s.x.size(); ++i) data += fmt::format("{:.6e} {:.6e}\n", s.x[i], s.y[i]);
    data += "\n\n";
  }
  return data;
}
} // namespace

bool plotLogY(const std::string& png, const std::string& title, const std::string& xlabel,
              const std::string& ylabel, const std::vector<PlotSeries>& series,
              const std::vector<PlotMarker>& markers) {
  if (!haveGnuplot()) return false;
  std::string dat = png.substr(0, png.size() - 4) + ".dat";
  std::string data = seriesData(series);
  std::string mk;
  for (const auto& m : markers) mk += fmt::format("{:.6g} {:.6e}\n", m.x, m.y);
  data += "# markers\n" + mk + "\n\n";
  writeFileAtomic(dat, data);
  std::string script = fmt::format(
      "set terminal pngcairo size 900,600 noenhanced\nset output \"{}\"\nset title \"{}\"\nset xlabel \"{}\"\n"
      "set ylabel \"{}\"\nset logscale y\nset format y \"%.0e\"\nset grid\nset key outside right\n",
      escape(png), escape(title), escape(xlabel), escape(ylabel));
  for (size_t i = 0; i < markers.size(); ++i)
    script += fmt::format("set label {} \"{}\" at {:.6g},{:.6e} offset 1,-1\n", i + 1, escape(markers[i].label),
                          markers[i].x, markers[i].y);
  script += "plot ";
  for (size_t i = 0; i < series.size(); ++i)
    script += fmt::format("\"{}\" index {} with linespoints title \"{}\", ", escape(dat), i, escape(series[i].title));
  script += fmt::format("\"{}\" index {} with points pt 7 ps 2 lc rgb \"red\" title \"minimum\"\n", escape(dat), series.size());
  runGnuplot(script, png);
  return true;
}

bool plotLogLog(const std::string& png, const std::string& title, const std::string& xlabel,
                const std::string& ylabel, const std::vector<PlotSeries>& series,
                const std::vector<PlotMarker>& markers) {
  if (!haveGnuplot()) return false;
  std::string dat = png.substr(0, png.size() - 4) + ".dat";
  writeFileAtomic(dat, seriesData(series));
  std::string script = fmt::format(
      "set terminal pngcairo size 1000,700 noenhanced\nset output \"{}\"\nset title \"{}\"\nset xlabel \"{}\"\n"
      "set ylabel \"{}\"\nset logscale xy\nset format x \"%.0e\"\nset format y \"%.0e\"\nset grid\n"
      "set key outside right\n", escape(png), escape(title), escape(xlabel), escape(ylabel));
  for (size_t i = 0; i < markers.size(); ++i)
    script += fmt::format("set label {} \"{}\" at {:.6e},{:.6e} offset 0.7,0.4 font \",8\"\n", i + 1,
                          escape(markers[i].label), markers[i].x, markers[i].y);
  script += "plot ";
  const char* colours[] = {"#1f5fbf", "#d62728", "#2ca02c", "#9467bd"};
  int titled = 0;
  for (size_t i = 0; i < series.size(); ++i) {
    script += i ? ", " : "";
    if (series[i].title.empty())
      script += fmt::format("\"{}\" index {} with lines lc rgb \"gray\" notitle", escape(dat), i);
    else
      script += fmt::format("\"{}\" index {} with points pt {} ps 1.6 lc rgb \"{}\" title \"{}\"", escape(dat), i,
                            7 + 2 * titled, colours[titled % 4], escape(series[i].title)), ++titled;
  }
  script += "\n";
  runGnuplot(script, png);
  return true;
}

bool plotHistogram(const std::string& png, const std::string& title, const std::string& xlabel,
                   const std::vector<PlotSeries>& series, double binWidth) {
  if (!haveGnuplot()) return false;
  std::string dat = png.substr(0, png.size() - 4) + ".dat";
  std::string data;
  for (const auto& s : series) {
    data += "# " + s.title + "\n";
    for (double v : s.x) data += fmt::format("{:.6g}\n", v);
    data += "\n\n";
  }
  writeFileAtomic(dat, data);
  std::string script = fmt::format(
      "set terminal pngcairo size 900,600 noenhanced\nset output \"{}\"\nset title \"{}\"\nset xlabel \"{}\"\n"
      "set ylabel \"count\"\nset grid\nset style fill transparent solid 0.5\nbw = {}\n"
      "bin(x) = bw * floor(x / bw) + bw / 2\nplot ",
      escape(png), escape(title), escape(xlabel), binWidth);
  for (size_t i = 0; i < series.size(); ++i)
    script += fmt::format("{}\"{}\" index {} using (bin($1)):(1.0) smooth freq with boxes title \"{}\"",
                          i ? ", " : "", escape(dat), i, escape(series[i].title));
  script += "\n";
  runGnuplot(script, png);
  return true;
}

} // namespace obleff
