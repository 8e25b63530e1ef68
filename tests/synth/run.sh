#!/usr/bin/env bash
# Gate-level depth script on netlists with a known answer. Run from anywhere.
set -uo pipefail
cd "$(dirname "$0")/../.."

depth=scripts/logic-depth
cases=tests/cases/synth
work=build/tests/synth
mkdir -p "$work"
passed=0
failed=0

expect() {
  local name=$1 want=$2 got=$3
  if [[ $got == "$want" ]]; then
    echo "pass  $name"
    passed=$((passed + 1))
  else
    echo "FAIL  $name: got '${got//$'\n'/ | }', expected '${want//$'\n'/ | }'"
    failed=$((failed + 1))
  fi
}

refuses() {
  local name=$1
  shift
  if "$depth" "$@" > "$work/refused.log" 2>&1; then
    echo "FAIL  $name: exit status 0"
    failed=$((failed + 1))
  elif ! grep -q '^logic-depth: ' "$work/refused.log"; then
    echo "FAIL  $name: no reason given"
    failed=$((failed + 1))
  else
    echo "pass  $name ($(head -n 1 "$work/refused.log"))"
    passed=$((passed + 1))
  fi
}

# Known answers: three levels through A of one gate and B of another, two to an enable,
# three to a synchronous reset, nothing through an asynchronous one
expect "levels from early" "register a.r = 3
register b.t = 3
register b.u = 3
register a.s = 2
longest_levels = 3" "$("$depth" $cases/paths.json --from '^early$' --to .)"

expect "longest path" "path start early
path \$_NOT_ \$n5
path \$_AND_ a.middle
path \$_XOR_ wide" "$("$depth" $cases/paths.json --from '^early$' --to '^a\.r$' --path | grep '^path')"

expect "from a register" "register a.s = 1
longest_levels = 1" "$("$depth" $cases/paths.json --from '^a\.r$' --to .)"

expect "flops of one file" "register a.r = 3
register b.u = 3
register a.s = 2
longest_levels = 3" "$("$depth" $cases/paths.json --from '^early$' --to . --to-file a.sv)"

# A port name that only aliases registers of another file
refuses "alias of another file's registers" $cases/paths.json --from '^early$' --to port --to-file b.sv

# Bad input
refuses "missing netlist" $cases/none.json --from early --to .
head -c 900 $cases/paths.json > "$work/truncated.json"
refuses "truncated netlist" "$work/truncated.json" --from early --to .
sed 's/\$_XOR_/sky130_fd_sc_hd__xor2_1/' $cases/paths.json > "$work/mapped.json"
refuses "mapped cell" "$work/mapped.json" --from early --to .
refuses "combinational loop" $cases/loop.json --from early --to .
refuses "no source" $cases/paths.json --from nokit --to .
refuses "no register" $cases/paths.json --from early --to nokit
refuses "no path" $cases/paths.json --from '^b\.u$' --to .
refuses "no options" $cases/paths.json

# A real synthesis: sixteen-input parity is a tree of four levels, not a chain of fifteen
if yosys -q -p "read_slang $cases/xor16.sv --top xor16; synth -flatten -top xor16; write_json $work/xor16.json" \
    > "$work/xor16.log" 2>&1; then
  expect "parity tree" "register parity = 4
longest_levels = 4" "$("$depth" "$work/xor16.json" --from early --to parity)"
else
  echo "FAIL  parity tree: yosys failed"
  failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
