# Agreement of the loop model with the ten-cycle transistor run, slow corner

In the clean-clone CI run on 482e4f5 the ten-cycle transistor run at ss (1.71 V, 125 C, res and cap
high) answered the 300 ps reference step with −54.8 ps of DCO correction, drift before the step taken
out, and the model started from that run's state answered with +16.4 ps, so step_agreement_pct was
129.8. We compared the two runs cycle by cycle. The model started tap 0's first count one DCO edge
earlier than the transistors did, and every tap then sat a whole DCO period early against the
reference. With tap 0 placed by the run's own first edge, the model repeats every SAFF decision and
every fine code of the run to row 21 and the agreement is 1.3 %.

## Records and commands

The transistor record is the CI run's ss folder (`build/signoff/sscg/spec/loop/ss` of that clone,
`ten/loop.dat` not copied here for its 21 MB). `slow-corner/ss-transistor-phase.txt` is its loopmeas
table and `ss-transistor-figures.txt` the figures of the present meter on the same record with the
bench's options, which equal the CI run's plus the new tap0_first_edge_s. The parameter file is the
one the bench made (`ss-agreement.params`). The model run before the fix is the bench's, with the
table added:

```
build/bin/sscg_model tenstep --params ss-agreement.params --coarse 55 --fine 437 --frequency-hz 1600012497 \
    --fine-gain-hz 118516 --kp-track 68 --ki-track 60 --iir 4 --dither 8 --stagger 1 --compensate 1 \
    --offsets 0,0,0 --start-edge-ps 19146.386 --step-ps 300 --step-cycle 16 --step-cycles 10 \
    --drift-cycles 6 --transistor-ps -54.8065 --table ss-model-table-before.txt
runs/loop-agreement/compare.py ten/loop.dat ss-transistor-phase.txt ss-model-table-before.txt \
    19146.386 0.3655 1600012497 1.71
```

The run after the fix adds `--tap0-edge-ps 86700.721`, tap0_first_edge_s of the record in ps.
compare.py now takes the supply as a seventh argument and finds edges at half of it, as loopmeas does.
Without it the script took 0.9 V at ss and found no clk_int edge at the start edge. The typical record
of the same CI run was compared the same way (`tt-*`, start edge 19055.803 ps, start phase 0.5113,
1599969487 Hz, 1.8 V, tap 0's first edge 85887.743 ps).

## Where the runs part

From the first tap 0 edge on, every model tap sat a DCO period (625 ps) early against the transistor
tap. The taps differ from each other only by the divider delay placeholders (t is the transistor run,
m the model before the fix, errors in ps):

| Row | e0 t − m | e1 t − m | e2 t − m | e3 t − m | early t / m | fine t / m |
|---|---|---|---|---|---|---|
| 4 | 616.8 | | | | 0000 / 0000 | 437 / 437 |
| 6 | 617.8 | 644.6 | | | 0000 / 0000 | 437 / 437 |
| 8 | 617.0 | 644.1 | 645.1 | 644.1 | 0000 / 0010 | 437 / 437 |
| 10 | 617.4 | 643.8 | 645.5 | 643.8 | 0000 / 1010 | 439 / 439 |
| 11 | 616.7 | 643.8 | 645.2 | 643.8 | 0000 / 1010 | 440 / 438 |

The DCO lag of both runs agreed within 1.1 ps up to row 10, and the reference edges within 0.75 ps. The
first decision to differ is tap 2's at row 8, and the first fine code at row 11. Before the step the
transistor taps lag the reference by 194 to 1768 ps, so the run's SAFFs call every tap late and its
fine code rises by nearly one LSB a cycle (start_settled 0, −4.94 ps a cycle). The model's taps lay a
period earlier, around the reference, so it held its code between 436 and 439.

The model starts tap 0's first count on the first DCO edge after the releasing reference edge plus
retime_delay_ps plus divider_sync_ps, 250 ps before that reference edge. Both keys are placeholders
for every corner. `slow-corner/release-window.py` finds the DCO edge on which each record's tap 0
really started (`release-window.txt`):

| Corner | First counted edge against the releasing ref edge (ps) | Edge before it (ps) | Model's threshold (ps) |
|---|---|---|---|
| tt | +121.1 | −503.5 | −250 |
| ss | +771.9 | +146.7 | −250 |
| ff | +117.7 | −507.1 | −250 |

At tt and ff the model's threshold lies between the two edges, so it starts the same count. At ss the
transistor release path (the hold flop on ref, the divider's start gate and its synchroniser on the
falling clk_int edge) passed the edge at +146.7 ps, which the model took. Its threshold at ss lies
after +146.7 ps, while at tt and ff it lies at or before +121.1 and +117.7 ps, so no one constant
serves all three records.

## Fix

The loop meter now reports tap 0's first rising edge (tap0_first_edge_s), and `tenstep --tap0-edge-ps
PS` moves tap 0's first count by the whole DCO cycle, if any, that brings the model's first tap 0
edge nearest to it. The shift may be −1, 0 or +1, and a larger one fails the run, because it would
mean another release. Taps 1 to 3 start from tap 0's edges and follow it. The option is the run's own
state, like the start edge and the taps' release offsets, and nothing is fitted per corner.

| Figure | Transistors | Model before | Model after |
|---|---|---|---|
| tap0_release_shift_cycles | | | 1 |
| drift before the step (ps a cycle) | −4.935 | −2.022 | −4.977 |
| step correction, raw (ps) | −104.16 | −3.87 | −105.29 |
| step correction, drift taken out (ps) | −54.81 | +16.35 | −55.51 |
| fine correction less its line (LSB) | −26.46 | −26.86 | −27.46 |
| step_agreement_pct | | 129.84 | 1.29 |

(model, tenstep, ss, `ss-agreement-before.txt` is the CI run's own output and `ss-agreement-after.txt`
the run with the option, both on `ss-agreement.params`). After the fix every decision and fine code
agrees through row 21 (`ss-compare-after.md`). At row 22 tap 2 stands 17.0 ps late in the transistor
run and 5.4 ps early in the model, so the model's fine code at row 24 is one lower and rejoins at
row 25. The model's taps 1 to 3 lie about 20 ps early because their delay placeholder is 662 ps and
the record's delay is 681.5 ps on taps 0 and 2 (loopmeas), 680.3 and 682.9 ps on each alone. With 681.5 ps
on all four taps and the option, the model repeats every decision and code of the record and gives
3.54 %.

## Typical and fast corners

The typical and fast records of the same CI run need no shift (tap0_release_shift_cycles 0), and the
option leaves their tables exactly as they were, 58.43 % at tt and 19.87 % at ff (model, tenstep, CI
parameter files). The typical record of this folder's README (start edge 19051.764 ps, first tap 0
edge 85867.053 ps) also needs none, and its table is the same with and without the option. Note that
the present model gives 15.33 % on it, not the 4.60 % recorded there, with or without the option, so
that change came with later commits.

The typical CI record parts from the model at row 13 with or without the fix (`tt-compare.md`).
Tap 3 leads ref by 26.7 ps there and the transistor SAFF still calls it late. Over the record the
latest tap called early leads by 120.3 ps and the earliest tap called late leads by 26.7 ps, so the
SAFF in the loop wants the tap at least 27 ps ahead of ref, while saff_threshold_ps is 0 at tt. The
tap 0 placeholder's extra 25.4 ps of delay hides that for tap 0 alone. With the measured 582.8 ps on
all four taps the typical agreement falls to 99.7 %, so the delays were left as they are until the
SAFF's threshold in the loop is measured. typical-corner.md measures it, and with it the measured delay no longer
harms the typical agreement.

## Effect on the start in lock

The present loop bench chooses the ten-cycle run's reference delay with the model's lockphase scenario,
which releases tap 0 by the same placeholder threshold. On the held run of this CI record at the
corrected code (1600020125 Hz, start edge 19146.251 ps) lockphase chooses 240 ps, and the model's own
tenstep from there drifts +0.025 ps a cycle before the step. The DCO edges then lie about 93 ps before
and 532 ps after the releasing ref edge, and the transistors, whose threshold at ss lies after
+146.7 ps, would start on the later one. The same tenstep with tap 0 one DCO edge later (`--tap0-edge-ps` a period
after the model's own first edge) drifts −4.63 ps a cycle, so the model predicts that the ss start in
lock of the present bench misses its 1 ps a cycle for this cause (model, tenstep and lockphase, ss,
CI parameter file, `ss-lockphase.txt` and the two tables `ss-lockphase-start-*.txt`). No transistor run
was made to confirm it. A threshold measured at every corner would mend both the start and the
model's own scenarios. The divider bench's four release phases already bracket it to a quarter of its
clock period, but the bench prints neither the first count's mc nor the divider delay at its clock,
which the threshold needs.

```
build/bin/sscg_model lockphase --params ss-agreement.params --coarse 55 --fine 437 --frequency-hz 1600020125 \
    --fine-gain-hz 118516 --kp-track 68 --ki-track 60 --iir 4 --dither 8 --stagger 1 --compensate 1 \
    --offsets 0,0,0 --start-edge-ps 19146.251 --step-ps 300 --step-cycle 16 --step-cycles 10 \
    --drift-cycles 6 --start-band-ps 30 --start-drift-ps 1
build/bin/sscg_model tenstep (the same settings) --start-edge-ps 19146.251 --reference-delay-ps 240 \
    --table ss-lockphase-start-table.txt
build/bin/sscg_model tenstep (the same settings) --start-edge-ps 19146.251 --reference-delay-ps 240 \
    --tap0-edge-ps 86707.818 --table ss-lockphase-start-tap0-late-table.txt
```

## What the bench must pass

scripts/loop-bench was not changed here. For the fix to reach the step_agreement row, its agreement
command must add

```
--tap0-edge-ps "$(awk -v t="$(value ten/figures.txt tap0_first_edge_s)" 'BEGIN { printf "%.3f", t * 1e12 }')"
```

beside `--start-edge-ps`. The model subtracts `--reference-delay-ps` from it as it does from the start
edge. ngspice was not run for this record.
