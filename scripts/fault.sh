#!/usr/bin/env bash
# Runs one planted fault: copies the sources into a scratch folder, applies the fault's patch
# (tests/faults/*.patch) to the copy, builds the copy's test binary and runs the tests that must
# catch it. The fault counts as caught only when those tests fail (gtest's exit 1, not a crash or a
# signal) and their output names the catching value (EXPECT, a regular expression); a patch that no
# longer applies, a failed build or tests that pass are errors, and exit non-zero.
# Usage: scripts/fault.sh PATCH GTEST_FILTER EXPECT
# The product itself is never patched: the copy lives under $TMPDIR and is removed afterwards.
set -euo pipefail
cd "$(dirname "$0")/.."
if [ $# -ne 3 ]; then
  echo "Error 910: usage: scripts/fault.sh PATCH GTEST_FILTER EXPECT" >&2
  exit 2
fi
patch=$(realpath "$1") filter=$2 expect=$3
[ -f "$patch" ] || { echo "Error 911: fault patch $1 does not exist" >&2; exit 1; }
head -n 1 "$patch" | grep -q '^Deliberate test bug' ||
  { echo "Error 912: $1 does not say on its first line that it is a deliberate test bug" >&2; exit 1; }
name=$(basename "$patch" .patch)
copy=$(mktemp -d "${TMPDIR:-/tmp}/obleff_fault_${name}_XXXXXX")
trap 'rm -rf "$copy"' EXIT
# The tree as it stands (tracked and new files, ignored ones left out): what the tests build.
git ls-files -z --cached --others --exclude-standard | xargs -0 -I{} cp --parents {} "$copy" 2>/dev/null ||
  { echo "Error 913: could not copy the sources to $copy" >&2; exit 1; }
if ! (cd "$copy" && git apply "$patch") 2>"$copy/apply.err"; then
  echo "Error 914: fault $name: the patch no longer applies to the sources ($(head -n 3 "$copy/apply.err")); rewrite it" >&2
  exit 1
fi
echo "fault $name: patch applied to a copy in $copy; building its tests" >&2
if ! { cmake -S "$copy" -B "$copy/build" -DCMAKE_BUILD_TYPE=Release >/dev/null &&
       cmake --build "$copy/build" -j"$(nproc)" --target obleff_tests >"$copy/build.log" 2>&1; }; then
  echo "Error 915: fault $name: the patched copy does not build; see the end of its log:" >&2
  tail -n 20 "$copy/build.log" >&2
  exit 1
fi
set +e
out=$(cd "$copy" && "$copy/build/obleff_tests" --gtest_filter="$filter" 2>&1)
rc=$?
set -e
printf '%s\n' "$out" | grep -E '^\[ *(RUN|OK|FAILED) *\]|Failure|caught' >&2 || true
if [ "$rc" -eq 0 ]; then
  echo "Error 916: fault $name was NOT caught: $filter passed on the patched copy" >&2
  exit 1
fi
if [ "$rc" -ne 1 ]; then
  echo "Error 917: fault $name: the tests ended with exit $rc (a crash or a signal), which catches nothing" >&2
  exit 1
fi
if ! printf '%s\n' "$out" | grep -qE "$expect"; then
  echo "Error 918: fault $name: $filter failed, but not on the value that must catch it (/$expect/)" >&2
  exit 1
fi
echo "fault $name: $(printf '%s\n' "$out" | grep -E "$expect" | head -n 1)"
