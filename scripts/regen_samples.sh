#!/usr/bin/env bash
# Regenerates the committed Liberty samples (tests/cases/liberty/): hd and hdll, the cells of
# tests/cases/char_sample.txt (inv_1, nand3_1, xnor2_1, einvp_1) at each library's
# minimum-energy corner (tt, 25 C), from an empty cache. Run it whenever the code changes
# what char writes. Usage: scripts/regen_samples.sh [jobs]
# Grid target 4 % (the landing check's), so that each committed sample stays under 512 KiB
# (at char's default 2 % they were 728 and 812 KiB).
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-$(nproc)}
# OBLEFF_SAMPLE_OUT: reuse a folder (its mep result and its cache), e.g. bench_char.sh's.
out=${OBLEFF_SAMPLE_OUT:-$(mktemp -d)/obleff-samples}
build/obleff mep --lib hd,hdll --cell inv_1 --temp 25 --out "$out" --cache "$out/cache" \
  --jobs "$jobs" > /dev/null
libs=$(build/obleff char --libs hd,hdll --cells tests/cases/char_sample.txt --vdd mep --temp 25 --target 0.04 --out "$out" \
  --cache "$out/cache" --jobs "$jobs")
rm -f tests/cases/liberty/*.lib
for lib in $libs; do cp "$lib" tests/cases/liberty/; done
ls -la tests/cases/liberty
echo "regen: results and per-cell reports in $out" >&2
