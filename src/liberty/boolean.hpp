// Liberty boolean expressions (`function`, `when`): `!A&B`, `B&!A`, `A' B`, `(A*!B)|C`, read
// as logic so two spellings of one state compare equal. Precedence, highest first: `'` and
// `!`, `^`, `&` `*` and juxtaposition, `|` `+`; `0` and `1` are constants.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace obleff {

// The variables of an expression, in the order first seen (none for an empty one). Error 459,
// naming `where`, when the text is not a Liberty boolean expression.
std::vector<std::string> booleanVariables(const std::string& expr, const std::string& where);
// Its value under an assignment; an empty expression holds always. Error 459 as above, or for
// a variable the assignment leaves out.
bool evaluateBoolean(const std::string& expr, const std::map<std::string, bool>& values, const std::string& where);
// The assignments of `vars` (bit k of an index is vars[k]) for which the expression holds:
// its logic, whatever its spelling. Error 459 beyond 16 variables (65536 assignments).
std::vector<bool> truthTable(const std::string& expr, const std::vector<std::string>& vars, const std::string& where);

} // namespace obleff
