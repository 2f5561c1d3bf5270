// Liberty lexer + parser into the generic tree. One pass over the buffer, no regex:
// the 70 MB ccsnoise files must parse at least as fast as OpenSTA's reader.
#include "kit/liberty_ast.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

#include <cctype>
#include <cstdlib>

namespace obleff {

const LibertyAttribute* LibertyGroup::attribute(const std::string& n) const {
  for (const auto& a : attributes)
    if (a.name == n) return &a;
  return nullptr;
}

std::optional<std::string> LibertyGroup::simple(const std::string& n) const {
  const LibertyAttribute* a = attribute(n);
  if (!a || a->values.empty()) return std::nullopt;
  return a->values.front();
}

std::optional<double> LibertyGroup::number(const std::string& n) const {
  auto s = simple(n);
  if (!s) return std::nullopt;
  char* end = nullptr;
  double v = std::strtod(s->c_str(), &end);
  if (end == s->c_str()) return std::nullopt;
  return v;
}

const LibertyGroup* LibertyGroup::group(const std::string& t, const std::string& n) const {
  for (const auto& g : groups)
    if (g.type == t && (n.empty() || g.name() == n)) return &g;
  return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::groupsOf(const std::string& t) const {
  std::vector<const LibertyGroup*> out;
  for (const auto& g : groups)
    if (g.type == t) out.push_back(&g);
  return out;
}

namespace {

enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi, Comma, End };

class Lexer {
public:
  Lexer(const std::string& text, const std::string& path) : s_(text), path_(path) {}

  Tok next(std::string& value) {
    skipSpace();
    tokLine_ = line_;
    if (p_ >= s_.size()) return Tok::End;
    char c = s_[p_];
    switch (c) {
      case '(': ++p_; return Tok::LParen;
      case ')': ++p_; return Tok::RParen;
      case '{': ++p_; return Tok::LBrace;
      case '}': ++p_; return Tok::RBrace;
      case ':': ++p_; return Tok::Colon;
      case ';': ++p_; return Tok::Semi;
      case ',': ++p_; return Tok::Comma;
      case '"': return readString(value);
      default: break;
    }
    size_t b = p_;
    while (p_ < s_.size() && isWordChar(s_[p_])) ++p_;
    if (p_ == b) fail(210, "{}:{}: unexpected character '{}' in Liberty", path_, line_, c);
    value.assign(s_, b, p_ - b);
    return Tok::Word;
  }

  int line() const { return tokLine_; }
  const std::string& path() const { return path_; }

private:
  static bool isWordChar(char c) {
    return !(std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')' || c == '{' ||
             c == '}' || c == ':' || c == ';' || c == ',' || c == '"');
  }

  void skipSpace() {
    while (p_ < s_.size()) {
      char c = s_[p_];
      if (c == '\n') { ++line_; ++p_; }
      else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') ++p_;
      else if (c == '\\' && p_ + 1 < s_.size() && (s_[p_ + 1] == '\n' || s_[p_ + 1] == '\r')) ++p_;  // continuation
      else if (c == '/' && p_ + 1 < s_.size() && s_[p_ + 1] == '*') {
        size_t e = s_.find("*/", p_ + 2);
        if (e == std::string::npos) fail(211, "{}:{}: unterminated comment", path_, line_);
        for (size_t i = p_; i < e; ++i) if (s_[i] == '\n') ++line_;
        p_ = e + 2;
      } else if (c == '/' && p_ + 1 < s_.size() && s_[p_ + 1] == '/') {
        while (p_ < s_.size() && s_[p_] != '\n') ++p_;
      } else break;
    }
  }

  Tok readString(std::string& value) {
    int startLine = line_;
    ++p_;
    value.clear();
    size_t b = p_;
    while (p_ < s_.size() && s_[p_] != '"') {
      if (s_[p_] == '\\' && p_ + 1 < s_.size()) {
        // Backslash-newline inside a string is a continuation, dropped.
        value.append(s_, b, p_ - b);
        if (s_[p_ + 1] == '\n') { ++line_; p_ += 2; }
        else if (s_[p_ + 1] == '\r' && p_ + 2 < s_.size() && s_[p_ + 2] == '\n') { ++line_; p_ += 3; }
        else { value.push_back(s_[p_ + 1]); p_ += 2; }
        b = p_;
        continue;
      }
      if (s_[p_] == '\n') ++line_;
      ++p_;
    }
    if (p_ >= s_.size()) fail(212, "{}:{}: unterminated string", path_, startLine);
    value.append(s_, b, p_ - b);
    ++p_;
    return Tok::String;
  }

  const std::string& s_;
  std::string path_;
  size_t p_ = 0;
  int line_ = 1;
  int tokLine_ = 1;
};

class Parser {
public:
  Parser(const std::string& text, const std::string& path) : lex_(text, path) {}

  LibertyGroup parseTop() {
    advance();
    if (tok_ != Tok::Word) error("expected 'library'");
    std::string name = val_;
    int line = lex_.line();
    advance();
    if (tok_ != Tok::LParen) error("expected '(' after " + name);
    LibertyGroup lib;
    parseGroupOrComplex(name, line, &lib);
    if (tok_ != Tok::End) {
      // Tolerate trailing ';' or whitespace only.
      while (tok_ == Tok::Semi) advance();
      if (tok_ != Tok::End) error("text after the end of the library group");
    }
    return lib;
  }

private:
  [[noreturn]] void error(const std::string& what) {
    fail(213, "{}:{}: malformed Liberty: {}", lex_.path(), lex_.line(), what);
  }
  void advance() { tok_ = lex_.next(val_); }

  // At '(' after a name: either a complex attribute "name(v, ...);" or a group "name(args) { ... }".
  // Returns true if a group was parsed into *group.
  bool parseGroupOrComplex(const std::string& name, int line, LibertyGroup* group,
                           LibertyAttribute* attr = nullptr) {
    std::vector<std::string> args;
    advance();
    while (tok_ != Tok::RParen) {
      if (tok_ == Tok::Word || tok_ == Tok::String) {
        std::string v = val_;
        advance();
        // Unquoted multi-word value "1.0 , 2" is tokenised by commas; "a b" words are joined.
        while (tok_ == Tok::Word) { v += " " + val_; advance(); }
        args.push_back(std::move(v));
      } else if (tok_ == Tok::Comma) {
        advance();
      } else if (tok_ == Tok::End) {
        error("unterminated '(' of " + name);
      } else {
        error("unexpected token in arguments of " + name);
      }
    }
    advance();
    if (tok_ == Tok::LBrace) {
      if (!group) error("group '" + name + "' where an attribute was expected");
      group->type = name;
      group->names = std::move(args);
      group->line = line;
      advance();
      parseBody(*group);
      return true;
    }
    if (!attr) error("'" + name + "' is not a group: expected '{'");
    attr->name = name;
    attr->values = std::move(args);
    attr->complex = true;
    attr->line = line;
    if (tok_ == Tok::Semi) advance();
    return false;
  }

  void parseBody(LibertyGroup& g) {
    while (true) {
      if (tok_ == Tok::RBrace) { advance(); return; }
      if (tok_ == Tok::End) error("unterminated group '" + g.type + "' opened at line " + std::to_string(g.line));
      if (tok_ == Tok::Semi) { advance(); continue; }
      if (tok_ != Tok::Word) error("expected an attribute or group name in '" + g.type + "'");
      std::string name = val_;
      int line = lex_.line();
      advance();
      if (tok_ == Tok::Colon) {
        advance();
        if (tok_ != Tok::Word && tok_ != Tok::String) error("missing value of attribute '" + name + "'");
        LibertyAttribute a;
        a.name = std::move(name);
        a.line = line;
        std::string v = val_;
        advance();
        // Expressions like "1.0 * 2" stay one string until ';'.
        while (tok_ == Tok::Word && lex_.line() == line) { v += " " + val_; advance(); }
        a.values.push_back(std::move(v));
        if (tok_ == Tok::Semi) advance();
        g.attributes.push_back(std::move(a));
      } else if (tok_ == Tok::LParen) {
        LibertyGroup sub;
        LibertyAttribute attr;
        if (parseGroupOrComplex(name, line, &sub, &attr)) g.groups.push_back(std::move(sub));
        else g.attributes.push_back(std::move(attr));
      } else {
        error("expected ':' or '(' after '" + name + "'");
      }
    }
  }

  Lexer lex_;
  Tok tok_ = Tok::End;
  std::string val_;
};

} // namespace

LibertyGroup parseLiberty(const std::string& text, const std::string& path) {
  Parser p(text, path);
  return p.parseTop();
}

LibertyFile readLibertyFile(const std::string& path) {
  LibertyFile f;
  f.path = path;
  std::string text = readFile(path);
  f.library = parseLiberty(text, path);
  if (f.library.type != "library")
    fail(214, "{}: top group is '{}', not 'library'", path, f.library.type);
  return f;
}

std::vector<double> parseLibertyNumberList(const std::string& s, const std::string& context) {
  std::vector<double> out;
  const char* p = s.c_str();
  const char* end = p + s.size();
  while (p < end) {
    while (p < end && (std::isspace(static_cast<unsigned char>(*p)) || *p == ',')) ++p;
    if (p >= end) break;
    char* q = nullptr;
    double v = std::strtod(p, &q);
    if (q == p) fail(215, "{}: malformed number list \"{}\"", context, s);
    out.push_back(v);
    p = q;
  }
  return out;
}

} // namespace obleff
