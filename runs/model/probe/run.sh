#!/usr/bin/env bash
# Model runs for the quiet-tap probe comparison: jitter at ss with spreading on and off, the
# bandwidth rows at tt, ss and ff, the bit-use check at ss, and cold lock and relock on the digital
# top at tt, ss and ff, with the settings and options of the model bench.
# Usage: runs/model/probe/run.sh TREE LABEL, from the project's root; TREE holds build/bin/sscg_model.
set -euo pipefail
tree=$1
label=$2
out=runs/model/probe
model=$tree/build/bin/sscg_model
[[ -x $model ]] || { echo "run.sh: $model is missing" >&2; exit 1; }
settings=(--compensate 0 --stagger 1 --kp-hz 480000 --ki-hz 1750 --iir 4 --dither 8 --threshold 2)

for spread in 1 0; do
  "$model" jitter --params tests/cases/model/ss_schematic.params "${settings[@]}" --spread "$spread" \
    > "$out/$label-jitter-ss-spread$spread.txt"
done
"$model" bits --params tests/cases/model/ss_schematic.params "${settings[@]}" > "$out/$label-bits-ss.txt"
for corner in tt ss ff; do
  "$model" transfer --params "tests/cases/model/${corner}_schematic.params" "${settings[@]}" --logic digital --starts 8 \
    > "$out/$label-transfer-$corner.txt"
done

# The digital scenarios take the chosen settings without --compensate, as the model bench runs them
for corner in tt ss ff; do
  for scenario in cold dropout; do
    status=0
    "$model" "$scenario" --params "tests/cases/model/${corner}_schematic.params" "${settings[@]:2}" \
      > "$out/$label-$scenario-$corner.txt" 2>&1 || status=$?
    # A dropout run that could not time a relock exits 3 with its figures printed
    ((status == 0)) || [[ $scenario == dropout && $status == 3 ]] || { echo "run.sh: $scenario at $corner failed" >&2; exit 1; }
  done
done
