#!/usr/bin/env bash
# Kick analysis of the DCO impulse sensitivity bench on tanks with a known answer.
# The kicks and the control block are cut from benches/dco_isf.sp up to its noise section, so the
# code under test is the bench's own. Run from the project's root.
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

# Deck from a tank netlist and the bench's kicks, analysis and kick code
assemble() {
  local tank=$1 deck=$2 gneg=$3
  {
    echo "Kick analysis on $(basename "$tank")"
    echo ".param vdd=1.8 gneg=$gneg"
    sed -n '/^\* Kick timing/,/^$/p' "$bench"
    sed -n '/^\* Charge kicks/,/^\* Device under test/p' "$bench" | sed '$d'
    cat "$tank"
    sed -n '/^\* Analysis/,/^\* Noise sources at the cycle/p' "$bench" | sed '$d'
    cat <<'END'
let first_gamma = gamma_tank[0]
echo "isf_rms = $&isf_rms"
echo "isf_dc = $&isf_dc"
echo "isf_diff_rms = $&isf_diff_rms"
echo "isf_tail_rms = $&isf_tail_rms"
echo "kick_linearity = $&kick_linearity"
echo "first_gamma = $&first_gamma"
echo "null_shift = $&null_shift"
.endc
.end
END
  } > "$deck"
}

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2"
}

# Known answer: Gamma = 0.5 cos x, rms 0.354, mean 0, across the tank cos x, rms 0.707
assemble tests/cases/noise/ideal_tank.spice "$work/ideal.sp" 10m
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
assemble tests/cases/noise/dead_tank.spice "$work/dead.sp" 0
ngspice -b "$work/dead.sp" > "$work/dead.log" 2>&1
status=$?
check "dead tank exit status is non-zero" "$status" 1 255

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
