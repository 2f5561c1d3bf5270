// Plots through gnuplot (PNG): data and script written beside the picture.
#pragma once
#include <string>
#include <vector>

namespace obleff {

struct PlotSeries { std::string title; std::vector<double> x, y; };
struct PlotMarker { double x, y; std::string label; };

// Returns false if gnuplot is missing (the caller says so); throws if it fails.
bool plotLogY(const std::string& png, const std::string& title, const std::string& xlabel,
              const std::string& ylabel, const std::vector<PlotSeries>& series,
              const std::vector<PlotMarker>& markers);
// Points on log-log axes: a series with a title is drawn as points, one without as a
// thin line (joining a pair); markers label points.
bool plotLogLog(const std::string& png, const std::string& title, const std::string& xlabel,
                const std::string& ylabel, const std::vector<PlotSeries>& series,
                const std::vector<PlotMarker>& markers);
// A histogram of the values in each series' x (bins of width binWidth), linear axes.
bool plotHistogram(const std::string& png, const std::string& title, const std::string& xlabel,
                   const std::vector<PlotSeries>& series, double binWidth);

} // namespace obleff
