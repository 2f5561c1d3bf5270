#include "liberty/boolean.hpp"
#include "util/error.hpp"

#include <cctype>

namespace obleff {

namespace {

// One recursive-descent pass over the text: evaluates under `values`, or (values == nullptr)
// only collects the variables.
class BooleanParser {
public:
  BooleanParser(const std::string& text, const std::map<std::string, bool>* values, const std::string& where)
      : s_(text), values_(values), where_(where) {}

  bool parseAll() {
    skip();
    if (pos_ == s_.size()) return true;   // no `when`: the state holds always
    bool v = parseOr();
    skip();
    if (pos_ != s_.size()) error("unexpected '" + std::string(1, s_[pos_]) + "'");
    return v;
  }
  const std::vector<std::string>& variables() const { return vars_; }

private:
  bool parseOr() {
    bool v = parseAnd();
    while (peekIs("|+")) {
      ++pos_;
      bool r = parseAnd();
      v = v || r;
    }
    return v;
  }
  bool parseAnd() {
    bool v = parseXor();
    for (;;) {
      if (peekIs("&*")) ++pos_;
      else if (!startsPrimary()) break;   // juxtaposition: `A B` is A and B
      bool r = parseXor();
      v = v && r;
    }
    return v;
  }
  bool parseXor() {
    bool v = parseUnary();
    while (peekIs("^")) {
      ++pos_;
      bool r = parseUnary();
      v = v != r;
    }
    return v;
  }
  bool parseUnary() {
    skip();
    if (peekIs("!")) {
      ++pos_;
      return !parseUnary();
    }
    bool v = parsePrimary();
    while (peekIs("'")) {
      ++pos_;
      v = !v;
    }
    return v;
  }
  bool parsePrimary() {
    skip();
    if (pos_ == s_.size()) error("it ends where an input was expected");
    char c = s_[pos_];
    if (c == '(') {
      ++pos_;
      bool v = parseOr();
      if (!peekIs(")")) error("a '(' is not closed");
      ++pos_;
      return v;
    }
    if (c == '0' || c == '1') {
      ++pos_;
      return c == '1';
    }
    if (!isNameStart(c)) error("unexpected '" + std::string(1, c) + "'");
    size_t b = pos_;
    while (pos_ < s_.size() && isNameChar(s_[pos_])) ++pos_;
    std::string name = s_.substr(b, pos_ - b);
    bool known = false;
    for (const auto& v : vars_) known = known || v == name;
    if (!known) vars_.push_back(name);
    if (!values_) return false;
    auto it = values_->find(name);
    if (it == values_->end()) error("no value given for " + name);
    return it->second;
  }

  static bool isNameStart(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
  static bool isNameChar(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
  }
  void skip() {
    while (pos_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[pos_]))) ++pos_;
  }
  bool peekIs(const char* chars) {
    skip();
    if (pos_ == s_.size()) return false;
    for (const char* p = chars; *p; ++p)
      if (s_[pos_] == *p) return true;
    return false;
  }
  bool startsPrimary() {
    skip();
    return pos_ < s_.size() && (isNameStart(s_[pos_]) || s_[pos_] == '(' || s_[pos_] == '!' || s_[pos_] == '0' ||
                                s_[pos_] == '1');
  }
  [[noreturn]] void error(const std::string& what) {
    fail(459, "{}: \"{}\" is not a Liberty boolean expression ({} at character {}): write it with inputs, !, &, | "
              "and brackets", where_, s_, what, pos_ + 1);
  }

  const std::string& s_;
  const std::map<std::string, bool>* values_;
  const std::string& where_;
  size_t pos_ = 0;
  std::vector<std::string> vars_;
};

} // namespace

std::vector<std::string> booleanVariables(const std::string& expr, const std::string& where) {
  BooleanParser p(expr, nullptr, where);
  p.parseAll();
  return p.variables();
}

bool evaluateBoolean(const std::string& expr, const std::map<std::string, bool>& values, const std::string& where) {
  return BooleanParser(expr, &values, where).parseAll();
}

std::vector<bool> truthTable(const std::string& expr, const std::vector<std::string>& vars, const std::string& where) {
  if (vars.size() > 16)
    fail(459, "{}: \"{}\" over {} variables: more than 16 cannot be enumerated", where, expr, vars.size());
  std::vector<bool> t(size_t{1} << vars.size());
  std::map<std::string, bool> values;
  for (size_t i = 0; i < t.size(); ++i) {
    for (size_t k = 0; k < vars.size(); ++k) values[vars[k]] = (i >> k) & 1;
    t[i] = evaluateBoolean(expr, values, where);
  }
  return t;
}

} // namespace obleff
