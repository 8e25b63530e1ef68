#!/usr/bin/env bash
# Builds the Verilated logic for ngspice's d_cosim: build_cosim.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
mkdir -p "$1"
out="$(cd "$1" && pwd)"

vlnggen="${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}"
[ -f "$vlnggen" ] || vlnggen="$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/vlnggen"

# vlnggen names the library after the first .v file and builds in the current
# folder, so the wrapper goes first and the build runs in OUTDIR. Threads and
# -march stay at Verilator's defaults.
cd "$out"
rm -rf sscg_cosim_obj_dir sscg_cosim.so
ngspice -b "$vlnggen" -- --top-module sscg_cosim -Wno-fatal "$here/sscg_cosim.v" "$root"/rtl/*.sv \
  > build.log 2>&1 || true

if [ ! -f sscg_cosim.so ]; then
  tail -30 build.log >&2
  echo "build_cosim: sscg_cosim.so was not built, see $out/build.log" >&2
  exit 1
fi
echo "built $out/sscg_cosim.so"
