#!/usr/bin/env bash
# UNMET.md: the one table of what obleff does not meet yet
# (header `| id | what | bound | measured | why | since |`, one row per unmet item).
#
#   scripts/unmet.sh rows [FILE]             number of rows of the table
#   scripts/unmet.sh print [FILE]            the file under a title line (the end of CI)
#   scripts/unmet.sh skips CTEST_LOG [FILE]  exit 1, naming each test that ctest skipped or
#                                            left disabled and that no `what` cell names
#
# FILE defaults to the repository's UNMET.md. Messages carry numeric IDs (91x), as obleff's do.
set -euo pipefail
repo="$(cd "$(dirname "$0")/.." && pwd)"

die() { echo "Error $1: $2" >&2; exit 2; }

usage() { sed -n '5,8s/^# \{0,1\}//p' "$0" >&2; exit 2; }

# The table's rows, one per line; fails when FILE has no table with the expected header.
table_rows() {
  [ -f "$1" ] && [ -r "$1" ] || die 911 "$1 cannot be read: UNMET.md lists what obleff does not meet yet"
  local rc=0
  awk '
    # The header row (any spacing), then the |---| line, then rows until the first non-table line.
    function norm(s) { gsub(/[ \t]/, "", s); return s }
    state == 0 && norm($0) == "|id|what|bound|measured|why|since|" { state = 1; next }
    state == 1 { state = 2; next }
    # A row is six cells between pipes (an escaped \| inside a cell), an id U<n> and a what, as
    # check reads it (src/verify/unmet.cpp, error 934): a row read any other way is an error.
    state == 2 && /^[ \t]*\|/ {
      r = $0; gsub(/\\\|/, "\001", r); n = split(r, c, "|")
      id = c[2]; gsub(/^[ \t]+|[ \t]+$/, "", id); what = c[3]; gsub(/[ \t]/, "", what)
      tail = c[n]; gsub(/[ \t]/, "", tail)
      if (n != 8 || tail != "" || id !~ /^U[0-9]+$/ || what == "") {
        printf "Error 935: %s:%d: a row of the UNMET table that does not parse (%d cells, id \"%s\"): write it as " \
               "| U<n> | what | bound | measured | why | since | (a | inside a cell as \\|)\n", FILENAME, NR, n - 2, id > "/dev/stderr"
        bad = 1; exit 4 }
      print; next }
    state == 2 { exit }
    END { if (bad) exit 4; if (state == 0) exit 3 }
  ' "$1" || rc=$?
  case $rc in
    0) ;;
    4) exit 2 ;;   # awk named the file and line
    *) die 912 "$1 has no table with the header | id | what | bound | measured | why | since |" ;;
  esac
}

# The `what` cell of each row; an escaped pipe (\|) stays inside its cell.
what_cells() {
  table_rows "$1" | awk '{ gsub(/\\\|/, "\001"); split($0, c, "|"); gsub(/\001/, "|", c[3]); print c[3] }'
}

# Checked in its own step: a missing file must be an error, never a count of 0.
count_rows() { local rows; rows="$(table_rows "$1")"; [ -z "$rows" ] && echo 0 || printf '%s\n' "$rows" | wc -l; }

plural() { [ "$1" = 1 ] && echo "1 row" || echo "$1 rows"; }

cmd="${1:-}"
[ -n "$cmd" ] || usage
shift
case "$cmd" in
  rows)
    count_rows "${1:-$repo/UNMET.md}"
    ;;
  print)
    file="${1:-$repo/UNMET.md}"
    # Checked in its own step: set -e does not reach into the $(...) below.
    table_rows "$file" > /dev/null
    n=$(count_rows "$file")
    echo "==== UNMET.md ($file): $(plural "$n") not met yet ===="
    cat "$file"
    ;;
  skips)
    log="${1:-}"
    [ -n "$log" ] || usage
    file="${2:-$repo/UNMET.md}"
    [ -f "$log" ] && [ -r "$log" ] || die 913 "ctest log $log cannot be read"
    table_rows "$file" > /dev/null
    whats="$(what_cells "$file")"
    # ctest's own lines: ` 4/15 Test  #2: Suite.Name .....***Skipped   0.00 sec` (GTEST_SKIP)
    # and ` 3/15 Test  #3: Suite.Name .....***Not Run (Disabled)   0.00 sec` (DISABLED_ tests:
    # gtest_discover_tests drops the prefix, so DISABLED_ is dropped from the cells too).
    skipped="$(sed -nE 's/^ *[0-9]+\/[0-9]+ +Test +#[0-9]+: +([^ ]+) .*\*\*\*(Skipped|Not Run( \([A-Za-z ]+\))?).*$/\1\t\2/p' "$log")"
    unlisted=0 total=0
    while IFS=$'\t' read -r name how; do
      [ -n "$name" ] || continue
      total=$((total + 1))
      # Listed: a `what` cell names the test as a whole word (Cli.Foo does not list Cli.FooBar).
      if printf '%s\n' "$whats" | awk -v n="$name" '
          { s = $0; gsub(/DISABLED_/, "", s); off = 0
            while ((i = index(substr(s, off + 1), n)) > 0) {
              p = off + i; pre = p > 1 ? substr(s, p - 1, 1) : ""; post = substr(s, p + length(n), 1)
              if (pre !~ /[A-Za-z0-9_.\/]/ && post !~ /[A-Za-z0-9_\/]/) found = 1
              off = p } }
          END { exit !found }'; then
        echo "unmet: $name (ctest: $how) is listed in $file" >&2
      else
        echo "Error 914: $name was not run (ctest: $how) and no row of $file names it in its what column" >&2
        unlisted=$((unlisted + 1))
      fi
    done <<< "$skipped"
    if ((unlisted)); then
      echo "unmet: $unlisted of $total skipped or disabled tests are not listed in $file: run them, or list each with its reason" >&2
      exit 1
    fi
    ((total)) && echo "unmet: $total skipped or disabled tests, each listed in $file" >&2 ||
      echo "unmet: no test was skipped or disabled" >&2
    ;;
  *) usage ;;
esac
