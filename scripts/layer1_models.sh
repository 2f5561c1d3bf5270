#!/usr/bin/env bash
# Layer 1 under each of the kit's device choices: `obleff check --layers 1` at the shipped
# corners, plain and extracted netlists, once per choice (models combined|binned x layout
# stress on|off), each into its own folder with one shared cache; then the four layer1.csv
# joined into one page (docs/layer1_models.md).
#
#   scripts/layer1_models.sh [--out DIR] [--cache DIR] [--jobs N] [--libs hd,hdll] [--md FILE]
#   scripts/layer1_models.sh --join MD CSV...    the join alone, no simulation
#
# --out: results/layer1_models (one folder per choice: combined, combined_nostress, binned,
# binned_nostress, and its log beside it); --cache: obleff's own default; --jobs: nproc;
# --md: docs/layer1_models.md. OBLEFF: the binary (default build/obleff). A run whose checks
# fail still counts (its layer1.csv says which); one that writes no layer1.csv stops here.
# Messages carry numeric IDs (93x), as obleff's do.
set -euo pipefail
repo="$(cd "$(dirname "$0")/.." && pwd)"
obleff="${OBLEFF:-$repo/build/obleff}"
# check's default shipped corners: the three hdll ships (hd ships them too; hdll has no
# ss_n40C_1v60).
corners=tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95

die() { echo "Error $1: $2" >&2; exit 2; }

usage() { sed -n '7,8s/^# \{0,1\}//p' "$0" >&2; exit 2; }

# The layer1.csv files (in their column order) as one Markdown page, written whole or not at all.
join_csvs() {
  [ $# -ge 2 ] || die 931 "--join needs the Markdown file to write and at least one layer1.csv"
  local md="$1" f list tmp
  shift
  for f in "$@"; do
    [ -f "$f" ] && [ -r "$f" ] || die 932 "$f cannot be read: a layer1.csv of \`obleff check\`"
  done
  list="$(IFS=,; echo "$*")"
  tmp="$md.tmp.$$"
  "$obleff" check --join-layer1 "$list" > "$tmp" || { rm -f "$tmp"; die 933 "obleff could not join $list"; }
  mv "$tmp" "$md"
  echo "layer1_models: $md from $# runs" >&2
}

out="results/layer1_models" cache="" jobs="$(nproc)" libs="hd,hdll" md="$repo/docs/layer1_models.md"
while [ $# -gt 0 ]; do
  case "$1" in
    --join) shift; join_csvs "$@"; exit 0 ;;
    --out|--cache|--jobs|--libs|--md)
      [ $# -ge 2 ] || die 930 "$1 needs a value"
      case "$1" in
        --out) out="$2" ;; --cache) cache="$2" ;; --jobs) jobs="$2" ;; --libs) libs="$2" ;; --md) md="$2" ;;
      esac
      shift 2 ;;
    -h|--help) usage ;;
    *) die 930 "unknown argument '$1'" ;;
  esac
done
[ -x "$obleff" ] || die 934 "$obleff is not built: run scripts/setup.sh, or set OBLEFF"
mkdir -p "$out"
cache_opt=()
[ -z "$cache" ] || cache_opt=(--cache "$cache")
csvs=()
for choice in combined combined_nostress binned binned_nostress; do
  models="${choice%_nostress}"
  stress_opt=()
  [ "$choice" = "$models" ] || stress_opt=(--no-stress)
  dir="$out/$choice"
  rm -f "$dir/layer1.csv"
  echo "layer1_models: $choice (log $dir.log)" >&2
  rc=0
  "$obleff" check --libs "$libs" --layers 1 --shipped "$corners" --shipped-netlists plain,extracted \
    --models "$models" ${stress_opt[@]+"${stress_opt[@]}"} --out "$dir" ${cache_opt[@]+"${cache_opt[@]}"} \
    --jobs "$jobs" > "$dir.log" 2>&1 || rc=$?
  [ -f "$dir/layer1.csv" ] || die 935 "check ($choice) wrote no $dir/layer1.csv (exit $rc): see $dir.log"
  grep -E '^check: [0-9]+ passed' "$dir.log" >&2 || true
  ((rc == 0)) || echo "layer1_models: check ($choice) exit $rc: its failed checks are in $dir/report.md" >&2
  csvs+=("$dir/layer1.csv")
done
join_csvs "$md" "${csvs[@]}"
