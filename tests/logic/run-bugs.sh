#!/usr/bin/env bash
# Deliberate test bugs of the logic, each applied to a copy of the tree, where the logic bench must catch it.
set -u

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
work="$(mktemp -d "${TMPDIR:-/tmp}/logic-bugs.XXXXXX")"
trap 'rm -rf "$work"' EXIT

# Each bug: its patch, the bench's case filter (a name prefix), and the cases that must fail.
# Only those cases run, so that a bug costs one build of the bench.
bugs=(
  "slip_check_removed|slip_|slip_fast_50000 slip_slow_50000 slip_fast_100000 slip_slow_100000"
)

passed=0
failed=0
pass() { echo "pass: $*"; passed=$((passed + 1)); }
fail() { echo "FAIL: $*"; failed=$((failed + 1)); }

# The bench's failing lines by case, or nothing when it did not run through
failing_cases() {
  local log=$1
  grep -qE '^failures = [0-9]+$' "$log" || return 1
  grep -E '^FAIL ' "$log" | sed -E 's/^FAIL ([^:]+):.*/\1/' | sort -u
}

clean_bench=$root/build/bin/sscg_logic_bench
for entry in "${bugs[@]}"; do
  IFS='|' read -r name filter expected <<<"$entry"
  patch_file=$root/tests/cases/logic/bugs/$name.patch
  copy=$work/$name
  log=$work/$name.log

  # The cases must pass on the tree as it is, or the bug proves nothing
  if [[ ! -x $clean_bench ]]; then
    fail "$name: $clean_bench is missing (make tools)"
    continue
  fi
  if ! (cd "$root" && "$clean_bench" --params-dir tests/cases/model --only "$filter") > "$work/$name.clean.log" 2>&1; then
    fail "$name: the bench did not run on the tree as it is"
    continue
  fi
  clean=$(failing_cases "$work/$name.clean.log") || { fail "$name: the bench printed no count on the tree as it is"; continue; }
  for case_name in $expected; do
    if grep -qx "$case_name" <<<"$clean"; then
      fail "$name: $case_name fails already without the bug"
    fi
  done

  # Copy, patch, build
  mkdir -p "$copy/tests"
  cp -r "$root/rtl" "$root/src" "$root/mk" "$copy/"
  cp -r "$root/tests/cases" "$root/tests/model" "$copy/tests/"
  if ! patch -p1 -s --forward -d "$copy" < "$patch_file" > "$work/$name.patch.log" 2>&1; then
    cat "$work/$name.patch.log"
    fail "$name: the patch does not apply"
    continue
  fi
  if ! (cd "$copy" && make -s -j 1 -f mk/logic.mk LOGIC_BUILD="$copy/build" "$copy/build/bin/sscg_logic_bench") \
       > "$work/$name.build.log" 2>&1; then
    tail -20 "$work/$name.build.log"
    fail "$name: the bench does not build with the bug"
    continue
  fi

  # Every listed case must fail
  (cd "$copy" && "$copy/build/bin/sscg_logic_bench" --params-dir tests/cases/model --only "$filter") > "$log" 2>&1
  status=$?
  found=$(failing_cases "$log") || { tail -20 "$log"; fail "$name: the bench printed no count with the bug"; continue; }
  if ((status != 0)); then
    tail -20 "$log"
    fail "$name: the bench ended with status $status"
    continue
  fi
  for case_name in $expected; do
    if grep -qx "$case_name" <<<"$found"; then
      pass "$name: $case_name fails"
    else
      fail "$name: $case_name passes with the bug"
    fi
  done
  grep -E '^FAIL ' "$log" | sed 's/^/# /'
done

echo "$passed passed, $failed failed"
((failed == 0 && passed > 0))
