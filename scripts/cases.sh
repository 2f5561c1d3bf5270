#!/usr/bin/env bash
# Runs every case an issue named (the shared cases beside the project: ../shared/cases/<name>/),
# from the committed copies under tests/fixtures/cases/<name>/ (a clean clone has no ../shared),
# each `run.sh` from the project root after the build; ends on `cases: N of M passed`.
# Where the shared folder is reachable (beside this checkout, or beside the repository it was
# cloned from), every shared case must have a committed copy equal to it, file by file: a copy
# that differs, or a shared case with none, is an error before anything runs.
# Usage: scripts/cases.sh   (OBLEFF_CASES, OBLEFF_SHARED_CASES: other folders, for the tests)
set -euo pipefail
shopt -s nullglob
cd "$(dirname "$0")/.."
cases=${OBLEFF_CASES:-tests/fixtures/cases}
shared=${OBLEFF_SHARED_CASES:-}
if [ -z "$shared" ]; then
  origin=$(git config --get remote.origin.url 2>/dev/null || true)
  for d in ../shared/cases ${origin:+"$origin/../shared/cases"}; do
    [ -d "$d" ] && { shared=$d; break; }
  done
fi
[ -d "$cases" ] || { echo "Error 970: no case folder $cases: the committed copies of ../shared/cases are missing" >&2; exit 1; }
if [ -n "$shared" ]; then
  [ -d "$shared" ] || { echo "Error 971: the shared case folder $shared does not exist" >&2; exit 1; }
  for d in "$shared"/*/; do
    name=$(basename "$d")
    [ -d "$cases/$name" ] ||
      { echo "Error 972: shared case $name ($d) has no committed copy: copy it to $cases/$name" >&2; exit 1; }
    for f in "$d"*; do
      cmp -s "$f" "$cases/$name/$(basename "$f")" ||
        { echo "Error 973: $cases/$name/$(basename "$f") differs from the shared case's $f: copy it again" >&2; exit 1; }
    done
  done
else
  echo "cases: no shared case folder reachable from here; running the committed copies" >&2
fi
total=0 passed=0 failed=()
for d in "$cases"/*/; do
  name=$(basename "$d")
  [ -f "$d/run.sh" ] || { echo "Error 974: case $name has no run.sh ($d)" >&2; exit 1; }
  total=$((total + 1))
  echo "case $name: running $d/run.sh" >&2
  if bash "$d/run.sh"; then passed=$((passed + 1)); else failed+=("$name"); fi
done
((total > 0)) || { echo "Error 970: $cases holds no case" >&2; exit 1; }
echo "cases: $passed of $total passed${failed:+ (failed: ${failed[*]})}"
((passed == total))
