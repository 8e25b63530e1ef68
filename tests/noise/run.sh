#!/usr/bin/env bash
# Kick analysis and spectral fit of the DCO impulse sensitivity bench, and the divider noise bench's
# edge jitter, on circuits with a known answer. The parts under test are cut from benches/dco_isf.sp
# and benches/noise_divider.sp, so the code is the benches' own. Run from the project's root.
set -uo pipefail
cd "$(dirname "$0")/../.."

bench=benches/dco_isf.sp
work=build/tests/noise
mkdir -p "$work"
passed=0
failed=0

check() {
  local name=$1 value=$2 low=$3 high=$4
  if [[ -n $value ]] && awk -v v="$value" -v l="$low" -v h="$high" 'BEGIN { exit !(v >= l && v <= h) }'; then
    echo "pass  $name = $value (within $low to $high)"
    passed=$((passed + 1))
  else
    echo "FAIL  $name = ${value:-missing} (expected $low to $high)"
    failed=$((failed + 1))
  fi
}

# Deck from a tank netlist and the bench's kicks, analysis and kick code, ended by the standard input
assemble() {
  local tank=$1 deck=$2 gneg=$3
  {
    echo "Kick analysis on $(basename "$tank")"
    echo ".param vdd=1.8 gneg=$gneg"
    sed -n '/^\* Kick timing/,/^$/p' "$bench"
    sed -n '/^\* Charge kicks/,/^\* Device under test/p' "$bench" | sed '$d'
    cat "$tank"
    sed -n '/^\* Analysis/,/^\* Noise sources at the cycle/p' "$bench" | sed '$d'
    cat
    echo ".endc"
    echo ".end"
  } > "$deck"
}

kick_figures() {
  cat <<'END'
let first_gamma = gamma_tank[0]
echo "isf_rms = $&isf_rms"
echo "isf_dc = $&isf_dc"
echo "isf_diff_rms = $&isf_diff_rms"
echo "isf_tail_rms = $&isf_tail_rms"
echo "kick_linearity = $&kick_linearity"
echo "first_gamma = $&first_gamma"
echo "null_shift = $&null_shift"
END
}

# The bench's spectral fit on the ideal tank's sensitivities, with a case's spectra in place of the
# .noise runs. Each case sets white and expected_flicker (A^2/Hz and A^2) for the ratios below. The
# expected flicker is for exactly 0.5 cos x, so it is scaled to the cosine that the tank's own
# isf_rms and isf_dc give, to keep the kicks' few percent out of this check.
fit() {
  local name=$1
  {
    cat "tests/cases/noise/fit_$name.sp"
    sed -n '/^\* Spectral fit/,/^\* Source densities/p' "$bench" | sed '$d'
    cat <<'END'
let white_ratio = a_white_pair/(2*isf_rms^2*white*scale)
let mean_gamma = isf_dc + sqrt(2*(isf_rms^2 - isf_dc^2))/2
let flicker_ratio = a_flicker_pair/(expected_flicker*(mean_gamma/0.25)^2*scale)
echo "white_ratio = $&white_ratio"
echo "flicker_ratio = $&flicker_ratio"
echo "a_flicker_tail = $&a_flicker_tail"
echo "psd_margin_min_db = $&psd_margin_min_db"
END
  } | assemble tests/cases/noise/ideal_tank.spice "$work/fit_$name.sp" 10m
  ngspice -b "$work/fit_$name.sp" > "$work/fit_$name.log" 2>&1
}

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2"
}

# Known answer: Gamma = 0.5 cos x, rms 0.354, mean 0, across the tank cos x, rms 0.707
kick_figures | assemble tests/cases/noise/ideal_tank.spice "$work/ideal.sp" 10m
ngspice -b "$work/ideal.sp" > "$work/ideal.log" 2>&1
status=$?
check "ideal tank exit status" "$status" 0 0
check "ideal tank isf_rms" "$(figure isf_rms "$work/ideal.log")" 0.336 0.372
check "ideal tank isf_dc" "$(figure isf_dc "$work/ideal.log")" -0.02 0.02
check "ideal tank isf_diff_rms" "$(figure isf_diff_rms "$work/ideal.log")" 0.672 0.742
check "ideal tank isf_tail_rms, ct held" "$(figure isf_tail_rms "$work/ideal.log")" 0 0.01
check "ideal tank kick_linearity" "$(figure kick_linearity "$work/ideal.log")" 1.95 2.05
check "ideal tank first kick, just after a rising crossing" "$(figure first_gamma "$work/ideal.log")" 0.45 0.52
check "ideal tank null kicks (rad)" "$(figure null_shift "$work/ideal.log")" -0.002 0.002

# Garbled input: a tank that does not oscillate must stop the bench with an error
kick_figures | assemble tests/cases/noise/dead_tank.spice "$work/dead.sp" 0
ngspice -b "$work/dead.sp" > "$work/dead.log" 2>&1
status=$?
check "dead tank exit status is non-zero" "$status" 1 255

# Spectral fit
# A case's noise amplitude over the cycle goes as 1 + cos x, so on Gamma = 0.5 cos x its excess is
# taken through a mean sensitivity of 0.25. The low-passed source sets its bound at the lowest
# offset and the bump at 46 MHz at a high one.
fit filtered
check "filtered source exit status" "$?" 0 0
check "filtered source, white floor over 2 isf_rms^2 S" "$(figure white_ratio "$work/fit_filtered.log")" 0.97 1.03
check "filtered source, flicker bound over its known value" "$(figure flicker_ratio "$work/fit_filtered.log")" 0.95 1.05
check "filtered source, tail without excess" "$(figure a_flicker_tail "$work/fit_filtered.log")" 0 0
check "filtered source, model PSD over the bench's at the closest offset (dB)" "$(figure psd_margin_min_db "$work/fit_filtered.log")" 0 0.01

fit bump
check "bump at 46 MHz exit status" "$?" 0 0
check "bump at 46 MHz, flicker bound over its known value" "$(figure flicker_ratio "$work/fit_bump.log")" 0.95 1.05
check "bump at 46 MHz, model PSD over the bench's at the closest offset (dB)" "$(figure psd_margin_min_db "$work/fit_bump.log")" 0 0.01

fit flicker
check "1/f source exit status" "$?" 0 0
check "1/f source, white floor over 2 isf_rms^2 S" "$(figure white_ratio "$work/fit_flicker.log")" 0.97 1.03
check "1/f source, flicker bound over its known value" "$(figure flicker_ratio "$work/fit_flicker.log")" 0.95 1.05

fit negative
check "negative white floor exit status is non-zero" "$?" 1 255
check "negative white floor stops with its message" "$(grep -c 'white floor is negative' "$work/fit_negative.log")" 1 1

fit missing
check "missing pair spectrum exit status is non-zero" "$?" 1 255

# Divider edge jitter
# A 2 kohm pull-up into 100 fF gives a rising 10-90 % time of 2.197 RC = 439 ps, a held current of
# 0.45 mA and a noise current of 4kT/R, so sqrt(4kT/R 0.625 t / 2)/I = 74.9 fs at 27 C. The falling
# edge takes about 900 ps, so taking it would read about 1.4 times more.
divider_case() {
  local name=$1 drive_dc=$2 x_dc=$3
  {
    echo "Divider noise bench on a resistor, case $name"
    echo ".param vdd=1.8 rdrive=2k drive_dc=$drive_dc x_dc=$x_dc"
    cat tests/cases/noise/resistor_divider.spice
    echo "vdd vdd 0 {vdd}"
    echo "vclk clk 0 0"
    echo "xdiv vdd 0 clk 0 0 out divider"
    echo "cout out 0 100f"
    sed -n '/^\* Output hold for .noise/,/^\.end$/p' benches/noise_divider.sp
  } > "$work/divider_$name.sp"
  ngspice -b "$work/divider_$name.sp" > "$work/divider_$name.log" 2>&1
}

divider_case pull_up 1.8 0
check "divider on a resistor exit status" "$?" 0 0
check "divider on a resistor, out_rise_ps" "$(figure out_rise_ps "$work/divider_pull_up.log")" 430 448
check "divider on a resistor, out_current_ma" "$(figure out_current_ma "$work/divider_pull_up.log")" 0.445 0.455
check "divider on a resistor, out_noise_pa_rthz" "$(figure out_noise_pa_rthz "$work/divider_pull_up.log")" 2.82 2.94
check "divider on a resistor, divider_jitter_fs" "$(figure divider_jitter_fs "$work/divider_pull_up.log")" 72.7 77.1

divider_case pull_down 0 0
check "divider pulled down at DC exit status is non-zero" "$?" 1 255
check "divider pulled down at DC stops with its message" "$(grep -c 'not pulled up' "$work/divider_pull_down.log")" 1 1

divider_case x_high 1.8 1.8
check "divider with x high exit status is non-zero" "$?" 1 255
check "divider with x high stops with its message" "$(grep -c 'x is not low' "$work/divider_x_high.log")" 1 1

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
