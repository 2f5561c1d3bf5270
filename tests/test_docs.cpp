// Issue 51: a figure the README or a page prints names the run that made it. Each block of text
// (a paragraph or a list; a table together with the paragraphs just before and after it) that
// holds a measured figure (a decimal number with a unit of time, capacitance, energy, power or
// current, or a signed percentage) names a commit, so that a reader can tell whether the
// code has changed under it since. A figure re-measured is given its new run; one not
// re-measured says so with the commit it was written at. The pages `obleff` writes (the sample
// reports, "Layer 1 by device choice") name their run in their first lines instead.
#include "support.hpp"
#include "util/text.hpp"

#include <gtest/gtest.h>
#include <filesystem>
#include <regex>

using namespace obleff;
namespace fs = std::filesystem;

namespace {

const std::regex kFigure(R"((^|[^\w.])([-+]?\d+\.\d+ ?(%|ms|us|ns|ps|s|fF|pF|J|W|A)(?!\w)|[-+]\d+(\.\d+)? ?%))");
// A commit id: 7 to 40 hex digits holding a digit and a letter ("decade" is not one).
const std::regex kCommit(R"(\b(?=[0-9a-f]*[a-f])(?=[0-9a-f]*[0-9])[0-9a-f]{7,40}\b)");

// Blocks separated by blank lines; fenced and indented code left out; a table joined with the
// block before it (which introduces it) and with the block after it when that starts "Runs:" or
// "Run:" (which names the table's runs).
std::vector<std::string> textBlocks(const std::string& text) {
  std::vector<std::string> raw;
  std::string cur;
  bool fenced = false;
  for (const auto& line : split(text, '\n')) {
    if (startsWith(trim(line), "```")) {
      fenced = !fenced;
      continue;
    }
    if (fenced) continue;
    if (trim(line).empty()) {
      if (!cur.empty()) raw.push_back(cur);
      cur.clear();
    } else if (!startsWith(line, "    ") || !cur.empty()) {
      cur += line + "\n";
    }
  }
  if (!cur.empty()) raw.push_back(cur);
  std::vector<std::string> blocks;
  for (size_t k = 0; k < raw.size(); ++k) {
    if (!startsWith(trim(raw[k]), "|")) {
      blocks.push_back(raw[k]);
      continue;
    }
    std::string b = raw[k];
    if (!blocks.empty()) {
      b = blocks.back() + b;
      blocks.pop_back();
    }
    if (k + 1 < raw.size() && (startsWith(trim(raw[k + 1]), "Runs:") || startsWith(trim(raw[k + 1]), "Run:")))
      b += raw[++k];
    blocks.push_back(b);
  }
  return blocks;
}

// The pages obleff writes and a session commits as samples: their run is named at the top.
bool isGeneratedPage(const std::string& name) {
  return name == "check_report_sample.md" || name == "compare_report_sample.md" || name == "layer1_models.md";
}

std::vector<std::string> handWrittenPages() {
  std::vector<std::string> pages = {std::string(OBLEFF_SOURCE_DIR) + "/README.md"};
  for (const auto& e : fs::directory_iterator(std::string(OBLEFF_SOURCE_DIR) + "/docs"))
    if (e.path().extension() == ".md" && !isGeneratedPage(e.path().filename().string())) pages.push_back(e.path());
  std::sort(pages.begin(), pages.end());
  return pages;
}

} // namespace

TEST(Docs, EveryMeasuredFigureNamesTheCommitOfItsRun) {
  int blocks = 0;
  for (const auto& page : handWrittenPages()) {
    for (const auto& b : textBlocks(readFile(page))) {
      std::smatch m;
      if (!std::regex_search(b, m, kFigure)) continue;
      ++blocks;
      EXPECT_TRUE(std::regex_search(b, kCommit))
          << fs::path(page).filename().string() << ": the figure `" << trim(m[2].str())
          << "` names no run (no commit in its paragraph or table): re-measure it and name the run, or name the "
             "commit it was written at and say it was not re-measured:\n"
          << b;
    }
  }
  EXPECT_GT(blocks, 20);   // the pages hold figures: a reader that finds none reads nothing
}

TEST(Docs, TheWrittenSamplePagesNameTheirRunAtTheTop) {
  for (const char* name : {"check_report_sample.md", "compare_report_sample.md", "layer1_models.md"}) {
    std::string text = readFile(std::string(OBLEFF_SOURCE_DIR) + "/docs/" + name);
    std::string top = text.substr(0, std::min<size_t>(text.size(), 1500));
    EXPECT_TRUE(std::regex_search(top, kCommit)) << name << " names no commit in its first lines";
  }
}

// The reader itself: a figure with no commit beside it is found, one with a commit in its
// paragraph or in the paragraph after its table is not, and a code block is not read.
TEST(Docs, TheFigureReaderFindsAFigureWithoutARun) {
  auto unnamed = [](const std::string& text) {
    int n = 0;
    for (const auto& b : textBlocks(text))
      if (std::regex_search(b, kFigure) && !std::regex_search(b, kCommit)) ++n;
    return n;
  };
  EXPECT_EQ(unnamed("The chain is timed +3.0 % from one run.\n"), 1);
  EXPECT_EQ(unnamed("The chain is timed +5.46 % (c86e96a, 6 jobs, 2026-12-18).\n"), 0);
  EXPECT_EQ(unnamed("EDP ratio 2.261 at 0.19 V.\n\nmeasured 0.15 % in a decade.\n"), 1);
  EXPECT_EQ(unnamed("| a | b |\n|---|---|\n| x | 4.25 % |\n\nRuns: e076ae3, 8 cores.\n"), 0);
  EXPECT_EQ(unnamed("At e076ae3:\n\n| a | b |\n|---|---|\n| x | 4.25 % |\n\nAfter it, +3.0 % in a test.\n"), 1);
  EXPECT_EQ(unnamed("| a | b |\n|---|---|\n| x | 4.25 % |\n\n## Next\n"), 1);
  EXPECT_EQ(unnamed("```\n1.5 ms\n```\n\n    3.2 %\n"), 0);
  EXPECT_EQ(unnamed("a delay of 79.7 ps, a load of 0.55 fF, 1.488e-17 J\n"), 1);
  EXPECT_EQ(unnamed("at 1.8 V and 25 C, 10 % by the specification\n"), 0);   // settings and limits, no figure
}
