// Layer 1's figures as data: every median it reports (raw, against the shipped tables) and
// the drive offset of each edge, one CSV row each (`<out>/layer1.csv`), its reader beside its
// writer, and the join of several runs' CSVs (one per device choice) into one Markdown page
// (scripts/layer1_models.sh writes docs/layer1_models.md with it).
#pragma once
#include "verify/accuracy.hpp"

#include <optional>
#include <string>
#include <vector>

namespace obleff {

// One median of layer 1: a table kind (cell_rise, ..., fall_capacitance) or a drive offset
// (kind drive_pull_up / drive_pull_down: median and worst are ratios ours / shipped).
struct Layer1Row {
  std::string library, corner, netlist, models, stress, kind;   // stress: on | off
  double median = 0, worst = 0;    // errors as fractions (0.25 = 25 %), or ratios
  std::optional<double> bound;     // the limit the median is judged by (its reference applied); none: reported
  std::string result;              // pass | fail | unmet U<n> | reported
};

// The CSV's header: library,corner,netlist,models,stress,kind,median,worst,bound,result.
extern const char* const kLayer1CsvHeader;
void writeLayer1Csv(const std::string& path, const std::vector<Layer1Row>& rows);
// Error 742 for a missing column, 743 for a number that is not one.
std::vector<Layer1Row> readLayer1Csv(const std::string& path);
// The rows of several, one after the other.
std::vector<Layer1Row> readLayer1Csvs(const std::vector<std::string>& paths);

// The model-generation offset of one output edge: our drive against the shipped tables'
// (driveRatios: the slope of delay against load, ours / shipped), over the arcs. The shipped
// tables were made with device models the kit does not ship; this is reported as it is and
// divided out of nothing.
struct DriveOffset {
  std::string edge;   // pull_up | pull_down
  size_t arcs = 0;
  double median = 0, low = 0, high = 0;
  double farthest = 0;   // the arc's ratio farthest from 1 (by |ln r|)
};
// Per edge, pull_up then pull_down; an edge without arcs is left out.
std::vector<DriveOffset> driveOffsets(const std::vector<ErrorSample>& drives);

// One page from the rows of several runs: per library and netlist kind (in the order first
// seen), a table of corner x kind with a column per device choice (models, stress; in the
// order first seen): median (worst), and one of the drive offsets per corner and edge.
std::string layer1ModelsMarkdown(const std::vector<Layer1Row>& rows);

} // namespace obleff
