#!/usr/bin/env bash
# Tags HEAD as v<version> and writes its source tarball (git archive) to dist/; refused while
# UNMET.md holds a row (a release meets every bound it states).
# Usage: scripts/release.sh --version X [--unmet FILE] [--dry-run]
#   --unmet FILE  the table of what is not met yet (default: the repository's UNMET.md)
#   --dry-run     checks and prints what it would do; creates nothing
# Messages carry numeric IDs (92x), as obleff's do.
set -euo pipefail
repo="$(cd "$(dirname "$0")/.." && pwd)"

die() { echo "Error $1: $2" >&2; exit 1; }

version="" unmet="" dry=0
while (($#)); do
  case "$1" in
    --version) [ $# -ge 2 ] || die 921 "--version needs a value"; version="$2"; shift 2 ;;
    --unmet) [ $# -ge 2 ] || die 921 "--unmet needs a value"; unmet="$2"; shift 2 ;;
    --dry-run) dry=1; shift ;;
    *) die 921 "unknown option '$1' (usage: scripts/release.sh --version X [--unmet FILE] [--dry-run])" ;;
  esac
done
# --unmet is read from where the caller stands; the rest runs at the repository's root.
[ -z "$unmet" ] || [[ "$unmet" == /* ]] || unmet="$PWD/$unmet"
cd "$repo"
[ -n "$version" ] || die 922 "--version is required (e.g. --version 1.0.0; the tag is v1.0.0)"
# A plain version: the tag adds the v, and the tarball's name and folder carry it.
[[ "$version" =~ ^[0-9]+(\.[0-9]+)*([-+][0-9A-Za-z.-]+)?$ ]] ||
  die 922 "--version '$version' is not a version like 1.0.0 or 1.0.0-rc1 (no leading v)"

# 1. Nothing unmet. The default file must be committed as it reads: the release is of HEAD.
if [ -z "$unmet" ]; then
  unmet="$repo/UNMET.md"
  [ -z "$(git status --porcelain -- UNMET.md 2>/dev/null)" ] ||
    die 923 "UNMET.md has uncommitted changes: the release is of HEAD, so commit it first"
fi
rows=$(scripts/unmet.sh rows "$unmet") || die 924 "cannot count the rows of $unmet (see above)"
if [ "$rows" != 0 ]; then
  [ "$rows" = 1 ] && what="1 row" || what="$rows rows"
  die 925 "$unmet holds $what: a release waits until every row is met"
fi

# 2. A new tag and tarball, never overwritten.
tag="v$version"
tarball="dist/obleff-$version.tar.gz"
head=$(git rev-parse --verify HEAD 2>/dev/null) || die 926 "$repo is not a git work tree with a commit"
[ -z "$(git tag -l "$tag")" ] || die 927 "tag $tag exists already (at $(git rev-parse --short "$tag^{commit}"))"
[ ! -e "$tarball" ] || die 928 "$tarball exists already"
# Only commits are released: uncommitted changes stay out of the tag and the tarball.
[ -z "$(git status --porcelain --untracked-files=no 2>/dev/null)" ] ||
  echo "release: note: the work tree has uncommitted changes; they are not in $tag" >&2

if ((dry)); then
  echo "release: dry run: would tag $tag at ${head:0:12} and write $tarball ($unmet: 0 rows)"
  exit 0
fi
git tag -a "$tag" -m "obleff $version"
mkdir -p dist
git archive --format=tar.gz --prefix="obleff-$version/" -o "$tarball" "$tag"
echo "release: tagged $tag at ${head:0:12}; wrote $tarball (push the tag: git push origin $tag)"
