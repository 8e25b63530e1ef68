#!/usr/bin/env bash
# Compiles and runs every logic testbench under Icarus Verilog.
set -u

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
rtl="$here/../../rtl"
build="$(mktemp -d "${TMPDIR:-/tmp}/rtl-tests.XXXXXX")"
trap 'rm -rf "$build"' EXIT

passed=0
failed=0
misses=0

for bench in "$here"/tb_*.sv; do
  name="$(basename "$bench" .sv)"
  log="$build/$name.log"

  if ! iverilog -g2012 -I "$here" -o "$build/$name.vvp" "$rtl"/*.sv "$bench" >"$log" 2>&1; then
    echo "$name: does not compile"
    grep -i error "$log" | head -5
    failed=$((failed + 1))
    continue
  fi

  timeout 600 vvp -n "$build/$name.vvp" >"$log" 2>&1
  grep -E '^(FAIL|MISS|input =)' "$log"
  misses=$((misses + $(grep -c '^MISS' "$log")))

  # A bench passes only if it reached its own result line with no failures
  result="$(grep -E "^RESULT $name [0-9]+$" "$log" | awk '{print $3}')"
  if [ "$result" = "0" ]; then
    echo "$name: pass"
    passed=$((passed + 1))
  else
    echo "$name: fail"
    failed=$((failed + 1))
  fi
done

# Listed misses are known faults of the design, printed and not counted as failures
echo "listed misses: $misses"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
