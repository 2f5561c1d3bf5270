#!/usr/bin/env bash
# The landing check's planted faults: the fixed list below, each a patch in tests/faults/ that
# says on its first line that it is a deliberate test bug. The sources are copied once (tracked
# and new files; ignored ones left out) into a scratch folder and built there; then, fault by
# fault, the patch is applied to the copy, what it touched is rebuilt, the landing check's own
# steps run on the fixed sample with the patch's `Check:` layers (sharing the landing check's
# cache, each fault in a folder of its own), and the patch is taken off again.
#
# A fault is caught only when the check fails with error 713 (checks outside their bounds) and
# its report has, for every `Expect:` line of the patch, a failed row matching it: a value
# outside its bound on the fault's own arc, in each library the fault touches. A patch that no
# longer applies, a copy that does not build, a check that crashes or stops on any other error,
# or a report without the expected rows is NOT caught. Prints a table (fault, expected row,
# the row found) and exits 1 when any fault is not caught.
#
# Usage: scripts/faults.sh CACHE OUT [JOBS]
#   CACHE  the landing check's cache (its --cache)      OUT  a folder for the reports
# The product itself is never patched: the copy lives under $TMPDIR and is removed afterwards.
set -euo pipefail
cd "$(dirname "$0")/.."
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
  echo "Error 960: usage: scripts/faults.sh CACHE OUT [JOBS]" >&2
  exit 2
fi
cache=$(realpath -m "$1") out=$(realpath -m "$2") jobs=${3:-$(nproc)}
# The fixed list, in the order of the specification: every design runs all of them.
faults=(rise_fall_swapped unit_off_by_1000 timing_sense_flipped length_doubled cin_of_hdll_from_hd_twin
        energy_integral_half_cycle stress_dropped max_capacitance_time_unit)
# The landing check's own command (scripts/test.sh), less its layers, out and cache.
check_args=(--libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25)

mkdir -p "$out"
for f in "${faults[@]}"; do
  p=tests/faults/$f.patch
  [ -f "$p" ] || { echo "Error 961: fault $f: $p does not exist" >&2; exit 1; }
  head -n 1 "$p" | grep -q '^Deliberate test bug' ||
    { echo "Error 962: $p does not say on its first line that it is a deliberate test bug" >&2; exit 1; }
  grep -q '^Check: ' "$p" && grep -q '^Expect: ' "$p" ||
    { echo "Error 963: $p has no 'Check:' line (the check's layers) or no 'Expect:' line (the row that catches it)" >&2; exit 1; }
done

copy=$(mktemp -d "${TMPDIR:-/tmp}/obleff_faults_XXXXXX")
trap 'rm -rf "$copy"' EXIT
git ls-files -z --cached --others --exclude-standard | xargs -0 -I{} cp --parents {} "$copy" 2>/dev/null ||
  { echo "Error 964: could not copy the sources to $copy" >&2; exit 1; }
echo "faults: building a copy of the sources in $copy" >&2
if ! { cmake -S "$copy" -B "$copy/build" -DCMAKE_BUILD_TYPE=Release >"$copy/cmake.log" 2>&1 &&
       cmake --build "$copy/build" -j"$jobs" --target obleff >"$copy/build.log" 2>&1; }; then
  echo "Error 965: the unpatched copy does not build; see the end of its log:" >&2
  tail -n 20 "$copy/build.log" >&2
  exit 1
fi

table="| fault | caught by | the report's failed rows | caught |"$'\n'"|---|---|---|---|"$'\n'
missed=0
for f in "${faults[@]}"; do
  patch=$(realpath "tests/faults/$f.patch")
  layers=$(sed -n 's/^Check: --layers \(.*\)$/\1/p' "$patch" | head -n 1)
  mapfile -t expects < <(sed -n 's/^Expect: //p' "$patch")
  verdict="" found=""
  start=$(date +%s)
  applied=0
  if ! (cd "$copy" && git apply "$patch") 2>"$out/$f.apply.err"; then
    verdict="not caught: the patch no longer applies ($(head -n 1 "$out/$f.apply.err"))"
  elif ! applied=1 || ! cmake --build "$copy/build" -j"$jobs" --target obleff >"$out/$f.build.log" 2>&1; then
    verdict="not caught: the patched copy does not build ($out/$f.build.log)"
  else
    set +e
    (cd "$copy" && build/obleff check "${check_args[@]}" --layers "$layers" --out "$out/$f" --cache "$cache" \
       --jobs "$jobs") >"$out/$f.log" 2>&1
    rc=$?
    set -e
    report="$out/$f/report.md"
    if [ "$rc" -eq 0 ]; then
      verdict="not caught: the check passed on the patched copy"
    elif ! grep -q '^Error 713: ' "$out/$f.log"; then
      verdict="not caught: the check stopped on another error (exit $rc): $(grep -m1 -E '^Error [0-9]+' "$out/$f.log" || tail -n 1 "$out/$f.log")"
    elif [ ! -f "$report" ]; then
      verdict="not caught: no report ($report)"
    else
      for e in "${expects[@]}"; do
        line=$(grep -m1 -E "$e" "$report" || true)
        if [ -z "$line" ]; then
          verdict="not caught: no failed row matches /$e/"
          break
        fi
        found+="${found:+<br>}$(printf '%s' "$line" | sed -e 's/^| //; s/ |$//; s/ | / · /g')"
      done
    fi
  fi
  # Off again: the next patch applies to the sources as they are (the build follows it).
  if [ "$applied" = 1 ]; then
    (cd "$copy" && git apply -R "$patch") || { echo "Error 966: fault $f: the patch does not come off the copy" >&2; exit 1; }
  fi
  [ -n "$verdict" ] || verdict=yes
  [ "$verdict" = yes ] || missed=$((missed + 1))
  echo "fault $f: $verdict ($(( $(date +%s) - start )) s)" >&2
  caught_by=$(sed -n '/^Caught by: /,/^Check: /p' "$patch" | sed -e '$d' -e 's/^Caught by: //' | tr '\n' ' ' | sed -e 's/ *$//; s/|/\\|/g')
  table+="| $f | ${caught_by} (\`--layers $layers\`) | ${found:-none} | ${verdict//|/\\|} |"$'\n'
done
printf '%s' "$table" | tee "$out/faults.md"
echo "faults: $(( ${#faults[@]} - missed )) of ${#faults[@]} caught"
[ "$missed" -eq 0 ] || { echo "Error 967: $missed planted fault(s) not caught; see $out/faults.md and each fault's log there" >&2; exit 1; }
