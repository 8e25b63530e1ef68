#!/usr/bin/env bash
# Behavioural closed loop around the Verilated logic: run_loop.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
"$here/build_cosim.sh" "$1" >/dev/null
out="$(cd "$1" && pwd)"

# Behavioural dividers as a second Verilated library. Both libraries define
# the same Vlng classes and d_cosim loads them with RTLD_GLOBAL, so this one
# is relinked with -Bsymbolic to keep its calls inside itself.
mkdir -p "$out/dividers"
cd "$out/dividers"
rm -rf loop_dividers_obj_dir loop_dividers.so
ngspice -b "${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}" -- --top-module loop_dividers \
  "$here/loop_dividers.v" > build.log 2>&1 || true
objects=loop_dividers_obj_dir
g++ --shared "$objects/verilator_shim.o" "$objects/verilated.o" "$objects/verilated_threads.o" \
  "$objects/Vlng__ALL.a" -pthread -lpthread -Wl,-Bsymbolic -o "$out/loop_dividers.so"

# Run from OUTDIR, where the deck finds both libraries and preload.mem
cd "$out"
cp "$here/preload.mem" preload.mem
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > .spiceinit

# ngspice 45 can crash while tearing down two d_cosim instances after the
# run has finished, so the figures are taken from unbuffered output and the
# run counts only if every figure was printed.
stdbuf -o0 ngspice -b "$here/loop_behavioural.sp" > loop.log 2>&1 || true
figures="$(grep -E '^[a-z_]+ = ' loop.log || true)"
echo "$figures"
for name in settle_cycles peak_excursion_ps lock_cycle lock_low_after_rise frequency_error_ppm; do
  if ! grep -q "^$name = [-0-9.e+]*$" <<<"$figures"; then
    echo "run_loop: $name missing, see $out/loop.log" >&2
    exit 1
  fi
done
