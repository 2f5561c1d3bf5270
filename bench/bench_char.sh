#!/usr/bin/env bash
# Benchmark of `obleff char`: the 10 twin pairs (tests/cases/cells.txt) at each library's
# minimum-energy corner (tt, 25 C) on all cores, from a fresh cache. Prints wall time,
# points per arc (adaptive against a full 7x7 grid), simulations per second per core.
# Model loading's share of wall time is measured by build/bench_sim.
set -euo pipefail
cd "$(dirname "$0")/.."
work=${OBLEFF_BENCH_DIR:-$(mktemp -d)/obleff-bench-char}   # regen_samples.sh can reuse it
cells=${1:-tests/cases/cells.txt}
export OBLEFF_CACHE=$work/cache
t0=$(date +%s.%N)
build/obleff -q mep --lib hd,hdll --cell inv_1 --temp 25 --out "$work" > /dev/null
t1=$(date +%s.%N)
build/obleff -q char --libs hd,hdll --cells "$cells" --vdd mep --temp 25 --out "$work" > /dev/null
t2=$(date +%s.%N)
python3 - "$work" "$(nproc)" "$t0" "$t1" "$t2" <<'PY'
import json, glob, sys
work, cores, t0, t1, t2 = sys.argv[1], int(sys.argv[2]), *map(float, sys.argv[3:])
arcs, points = [], 0
for f in glob.glob(f"{work}/char/*/cells/*.json"):
    j = json.load(open(f))
    points += j["simulated_points"]
    for a in j["arcs"]:
        arcs.append((j["cell"], a["arc"], a["slews"] * a["loads"], a["points"]))
wall = t2 - t1
print(f"mep (hd,hdll inv_1):             {t1 - t0:.1f} s")
print(f"char of {len(glob.glob(work + '/char/*/cells/*.json'))} cells, {len(arcs)} arcs: {wall:.1f} s wall on {cores} cores")
print(f"simulated points (with retries): {points}, {points / wall / cores:.2f} simulations/s/core")
print(f"points per arc: table {sum(a[2] for a in arcs) / len(arcs):.1f} index points, "
      f"{sum(a[3] for a in arcs) / len(arcs):.1f} simulated (grid + its check points); a full 7x7 grid is 49")
PY
