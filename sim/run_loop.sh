#!/usr/bin/env bash
# Behavioural closed loop around the Verilated logic: run_loop.sh OUTDIR [OFFSET_PPM STEP_PS START_DEG]
# A corner's fit comes in LOOP_KFINE (Hz/LSB), LOOP_DIVIDER_DELAY_PS, LOOP_SAFF_DELAY_PS and
# LOOP_PRELOAD (the logic's preload.mem); without them the deck's typical defaults stand.
set -euo pipefail

if [ $# -ne 1 ] && [ $# -ne 4 ]; then
  echo "usage: $0 OUTDIR [OFFSET_PPM STEP_PS START_DEG]" >&2
  exit 2
fi
offset=${2:-300}
step=${3:-250}
start=${4:-0}

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
mkdir -p "$1"
out="$(cd "$1" && pwd)"
meter="$root/build/bin/loopmeas"
[ -x "$meter" ] || { echo "run_loop: $meter is missing (make tools)" >&2; exit 1; }

# LOOP_REUSE=1 keeps libraries already built in OUTDIR, for several cases in a row
if [ "${LOOP_REUSE:-0}" != 1 ] || [ ! -f "$out/sscg_cosim.so" ] || [ ! -f "$out/loop_dividers.so" ]; then
  "$here/build_cosim.sh" "$out" >/dev/null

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
fi

# Run from OUTDIR, where the deck finds both libraries, preload.mem and the case
cd "$out"
cp "${LOOP_PRELOAD:-$here/preload.mem}" preload.mem
printf '.param offset=%s step=%s start=%s kfine=%s divider_delay=%se-12 saff_delay=%se-12\n' \
  "$offset" "$step" "$start" "${LOOP_KFINE:-94e3}" "${LOOP_DIVIDER_DELAY_PS:-10}" "${LOOP_SAFF_DELAY_PS:-20}" \
  > loop_case.inc
awk -v s="$step" '
  BEGIN {
    period = 1 / 60e6
    printf "vref ref_source 0 pwl(0 0"
    for (n = 0; n < 172; n++) {
      t = (n + 0.5) * period - 50e-12 + (n >= 24 ? s * 1e-12 : 0)
      printf " %.6e 0 %.6e 1.8 %.6e 1.8 %.6e 0", t, t + 100e-12, t + period / 2, t + period / 2 + 100e-12
    }
    printf ")\n"
  }' >> loop_case.inc
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > .spiceinit

# ngspice 45 can crash while tearing down two d_cosim instances after the
# run has finished, so the figures are taken from unbuffered output and the
# run counts only if every figure was printed.
rm -f loop.dat
stdbuf -o0 ngspice -b "$here/loop_behavioural.sp" > loop.log 2>&1 || true
grep -q '^loop_done = 1' loop.log || { tail -20 loop.log >&2; echo "run_loop: the run did not finish, see $out/loop.log" >&2; exit 1; }
grep -E '^(dco_settle_cycles|peak_excursion_ps) = ' loop.log

# Lock, slips, counts and settling, measured as on the transistor loop: the DCO's own phase
# error must stay within 40 ps of its last-32-cycle mean through that whole window
step_time=$(awk 'BEGIN { printf "%.6e", 24 / 60e6 }')
"$meter" --wave loop.dat --end 2.84e-6 --ref 'v(ref)' --taps 'v(div0),v(div1),v(div2),v(div3)' \
  --mc 'v(mc0),v(mc1),v(mc2),v(mc3)' --clk 'v(dco)' --vdd 1.8 --lock 'v(lock)' \
  --step-time "$step_time" --band-ps 40 --jitter-cycles 64 \
  --fine 'v(f0),v(f1),v(f2),v(f3),v(f4),v(f5),v(f6),v(f7),v(f8),v(f9)' --table phase.txt > figures.txt
cat figures.txt
for name in freq_error_ppm lock_held slips count_errors settled locked; do
  grep -q "^$name = " figures.txt || { echo "run_loop: $name missing" >&2; exit 1; }
done
