# Jitter and bandwidth with and without the quiet-tap probe

The lock detector's probe (Loop logic, Probe of a quiet tap) moves a quiet tap's edge by one DCO period
for a few counts, and the loop is given that tap's earlier decision meanwhile. We ran the model's jitter at
ss with spreading on and off and its bandwidth and peaking rows at tt, ss and ff, on the logic without the
probe (commit 0064946, built in a scratch worktree) and with it (commit 37bab23). Both used the parameter
files tests/cases/model/{tt,ss,ff}_schematic.params (schematic block runs) and the model bench's settings
(`--compensate 0 --stagger 1 --kp-hz 480000 --ki-hz 1750 --iir 4 --dither 8 --threshold 2`). The jitter
ran on the core with `--spread 1` and `--spread 0`, and the transfer on the digital top in bypass with
`--logic digital --starts 8`, as scripts/model-bench runs them. run.sh in runs/model/probe/ makes every raw
output there, `before-*` and `after-*`.

## Jitter, ss

| Figure | Without the probe (ps) | With the probe (ps) | Probe exchanges |
|---|---|---|---|
| deterministic, spreading off | 3.376 | 3.376 | 72 |
| total with device noise, spreading off | 3.257 | 3.257 | 69 |
| deterministic, spreading on | 2.703 | 2.703 | 0 |
| total with device noise, spreading on | 2.718 | 2.718 | 0 |

The figures are equal to the last digit in every band as well. With spreading off the lock detector made
72 probes over the 21,502 cycles of the noiseless run, and because the loop keeps the earlier decision of
a displaced tap, none of them reached the DCO. With spreading on the taps changed by themselves and no
probe was made. The total figures use the placeholder noise values of the parameter file.

## Bandwidth and peaking, worst of 32 sweeps (digital top, bypass)

| Corner | bandwidth_mhz without | with | peaking_db without | with |
|---|---|---|---|---|
| tt | 0.531 | 0.531 | 2.17 | 2.17 |
| ss | 0.529 | 0.529 | 2.24 | 2.24 |
| ff | 0.530 | 0.530 | 2.04 | 2.04 |

Every sweep at tt and ff gave the same bandwidth with and without the probe. At ss two start cycles
(5 and 6) with spreading on moved: 0.573 to 0.568 MHz at 5 ps and 0.539 to 0.538 MHz at 20 ps, so the
largest change of any sweep is 0.9 %. The probe can reach the loop in two ways: where a displaced tap
would have changed by itself, because the loop then sees its earlier decision, and through lock, which may
rise on another cycle and on the digital top gates the feed trim's correlation. We did not trace which of
the two moved these sweeps. The lowest
and highest bandwidth of each case stayed the same except the spreading-on 20 ps low at ss (0.539 to
0.538 MHz).

## Cold lock and relock, digital top

The cold and dropout scenarios (eight start phases and four dropout phases, spreading on and off) ran on
the same parameter files with the chosen settings.

| Corner | cold_lock_us without | with | relock |
|---|---|---|---|
| tt | 21.019 | 21.019 | same output |
| ss | 22.452 | 19.802 | same output |
| ff | 20.502 | 20.502 | same output |

Four of the 48 cold runs moved, by at most 2.9 µs: three with spreading on came earlier (21.00 to 20.47 µs at
tt, 22.45 to 19.52 at ss, 19.20 to 18.40 at ff) and one with spreading off at ss came later (19.00 to
19.80 µs). The dropout scenario printed the same figures with and without the probe at every corner, and
relock_us is nan in both, because some dropout phases (one at tt, two at ss, three at ff) have no time
within the record after which lock stays high and the DCO phase stays within 20 ps of the run without the
dropout. The lock alone comes back within 1.27 to 1.80 µs in every phase, with and without the probe.

## Bit use, ss

The model's bit-use check over 3000 cycles with spreading off and 3000 with it on found no violation in
23,956 captures, with and without the probe, and 10 probe exchanges with it (before-bits-ss.txt,
after-bits-ss.txt).

## Logic bench

sscg_logic_bench-before.txt and sscg_logic_bench-after.txt are the logic bench's cases on the logic
without and with the probe, each with the cases of its own tree. logic-bench.txt is scripts/logic-bench
with the probe (`failures = 0`, five listed misses for a tap released a period late), and
logic-bench-lock-any-tap-toggles.txt the same with the planted fault (`failures = 17`, the sixteen
stuck-tap cases and late_tap_1_spread_off). logic-bench-new-cases-rtl-0064946.txt runs this tree's cases on
the logic without the probe: the eight spreading-off stuck-tap cases and late_tap_1_spread_off raise lock
(`failures = 9`), while late_tap_1 and late_tap_3 keep lock low there, which they no longer do with the
probe.
