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
// A histogram of values (bins of width binWidth) per series, linear axes.
bool plotHistogram(const std::string& png, const std::string& title, const std::string& xlabel,
                   const std::vector<PlotSeries>& series, double binWidth);

} // namespace obleff
