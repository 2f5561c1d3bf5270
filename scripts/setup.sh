#!/usr/bin/env bash
# Installs what obleff builds with (Debian packages) and builds it into build/.
# ngspice, OpenSTA (sta), Yosys, Magic and the sky130A kit come with the machine.
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(cmake g++ make pkg-config libeigen3-dev libgtest-dev libcli11-dev libfmt-dev
          nlohmann-json3-dev zlib1g-dev libxxhash-dev gnuplot-nox)
missing=()
for p in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing+=("$p")
done
if ((${#missing[@]})); then
  echo "setup: installing ${missing[*]}" >&2
  SUDO=""; [ "$(id -u)" = 0 ] || SUDO=sudo
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${missing[@]}" >&2
fi
for tool in ngspice sta yosys magic iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH (it comes with the chip machine)" >&2; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT is not set (the folder holding sky130A)}"

cmake -S . -B build -DCMAKE_BUILD_TYPE=Release >&2
cmake --build build -j"$(nproc)" >&2
