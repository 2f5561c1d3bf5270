// Small text helpers shared by the readers and writers.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace obleff {

std::string readFile(const std::string& path);            // .gz read through zlib
void writeFileAtomic(const std::string& path, const std::string& text);
std::string trim(std::string_view s);
std::string toLower(std::string_view s);
std::vector<std::string> split(std::string_view s, char sep);
std::vector<std::string> splitWhitespace(std::string_view s);
// A CSV with a header line and no quoting (what obleff writes): one map per row, column
// name -> field; blank lines skipped, an empty file gives no rows.
std::vector<std::map<std::string, std::string>> readCsv(const std::string& path);
bool startsWith(std::string_view s, std::string_view prefix);
bool endsWith(std::string_view s, std::string_view suffix);
// A SPICE number with an engineering suffix (f p n u m k meg g t; "mil"); nullopt if not one.
std::optional<double> parseSpiceNumber(std::string_view s);
// A quantity with a unit: "20f", "20fF", "1.5ns", "0.4V" -> SI value; nullopt if malformed.
std::optional<double> parseQuantity(std::string_view s, std::string_view unit);
std::string formatDouble(double v, int significant = 7);
std::string shellQuote(const std::string& s);

} // namespace obleff
