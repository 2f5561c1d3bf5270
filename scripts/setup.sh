#!/usr/bin/env bash
# Checks what only the chip machine provides (OpenSTA, Magic, the sky130A kit), installs every
# Debian package obleff builds or runs with that is missing, and builds into build/.
# Usage: scripts/setup.sh [--check-only]   (--check-only: the machine's checks alone; no apt, no build)
set -euo pipefail
cd "$(dirname "$0")/.."

check_only=0
case "${1:-}" in
  "") ;;
  --check-only) check_only=1 ;;
  *) echo "Error 900: unknown option '$1' (usage: scripts/setup.sh [--check-only])" >&2; exit 2 ;;
esac

# 1. What no Debian package gives: checked first, so a wrong machine stops before apt or a build.
missing=0
machine() { echo "Error $1: $2; it comes with the chip machine" >&2; missing=1; }
command -v sta >/dev/null || machine 901 "OpenSTA ('sta', the timing checks of every written Liberty) is not on PATH"
# Debian 13 has no magic package (apt-cache policy magic: no candidate).
command -v magic >/dev/null || machine 902 "Magic ('magic', the layout extraction of --netlist extracted) is not on PATH"
if [ -z "${PDK_ROOT:-}" ]; then
  machine 903 "PDK_ROOT is not set: point it at the folder holding the sky130A kit (e.g. /opt/pdk)"
else
  for f in sky130A/libs.tech/combined/sky130.lib.spice sky130A/libs.ref/sky130_fd_sc_hd sky130_fd_sc_hdll; do
    [ -e "$PDK_ROOT/$f" ] || machine 904 "the sky130A kit is incomplete: $PDK_ROOT/$f is missing (PDK_ROOT=$PDK_ROOT)"
  done
fi
((missing == 0)) || exit 1
((check_only == 0)) || { echo "setup: sta, magic and the sky130A kit at $PDK_ROOT are here" >&2; exit 0; }

# 2. Tools obleff runs, each with its Debian package: installed only when not on PATH
# (on the chip machine ngspice, yosys and iverilog are in /usr/local/bin, built for it).
tools=(ngspice:ngspice yosys:yosys iverilog:iverilog vvp:iverilog gnuplot:gnuplot-nox make:make
       cmake:cmake g++:g++ pkg-config:pkg-config git:git)
# Libraries obleff builds with: no tool to look for, so asked of dpkg.
libs=(libeigen3-dev libgtest-dev libcli11-dev libfmt-dev nlohmann-json3-dev zlib1g-dev libxxhash-dev)
install=()
for t in "${tools[@]}"; do
  command -v "${t%%:*}" >/dev/null || install+=("${t#*:}")
done
for p in "${libs[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || install+=("$p")
done
if ((${#install[@]})); then
  mapfile -t install < <(printf '%s\n' "${install[@]}" | sort -u)
  echo "setup: installing ${install[*]}" >&2
  SUDO=(); [ "$(id -u)" = 0 ] || SUDO=(sudo)
  # env: sudo drops DEBIAN_FRONTEND from the caller's environment.
  "${SUDO[@]}" env DEBIAN_FRONTEND=noninteractive apt-get update -qq >&2
  "${SUDO[@]}" env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${install[@]}" >&2
fi

cmake -S . -B build -DCMAKE_BUILD_TYPE=Release >&2
cmake --build build -j"$(nproc)" >&2
