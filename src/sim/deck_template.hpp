// SPICE deck templates are files under templates/. A template has a header, a point
// block between "*@points-begin" and "*@points-end" lines (repeated once per point,
// inside the .control loop), and a footer. Placeholders are {{name}}; an unfilled one is an error.
#pragma once
#include <map>
#include <string>

namespace obleff {

using Params = std::map<std::string, std::string>;

struct DeckTemplate {
  std::string path;
  std::string header, pointBlock, footer;
};

DeckTemplate loadDeckTemplate(const std::string& nameOrPath);  // "char_arc" -> templates/char_arc.sp
std::string fillTemplate(const std::string& text, const Params& params, const std::string& context);
std::string templatesDir();

} // namespace obleff
