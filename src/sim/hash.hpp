// Content hashes for the cache (XXH3-128 as hex).
#pragma once
#include <string>

namespace obleff {
std::string hashText(const std::string& text);
// Hash of the model library the decks include: every file under libs.tech/combined.
std::string hashModelFiles(const std::string& modelLib);
} // namespace obleff
