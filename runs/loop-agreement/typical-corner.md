# The SAFF's threshold in the loop, typical corner

In the ten-cycle transistor run of the clean-clone CI record at tt (1.8 V, 27 C) each SAFF calls its
tap early only when the tap's rising edge leads ref by about 40 ps or more, both taken at vdd/2 on the
SAFF's pins. The model took saff_threshold_ps from a placeholder (0 at tt, −1 ps at ss and ff), because
the saff bench, which drives d from an inverter, trims the cell to 0 ps. In the loop the divider's
output stage drives the tap, whose 10 to 90 % rise is about 200 ps, and the SAFF's first data inverter
(0.395 µm long) delays such an edge by some 40 ps more. The model bench now measures the threshold on
the divider's own edge at every corner. With it the model repeats every SAFF decision and fine code of
the tt and ss records. The typical agreement is 2.11 % instead of 58.43 %, the slow one 3.54 % instead
of 1.29 %, and the fast one stays 19.87 %.

## Records and commands

The transistor records are the tt, ss and ff folders of the clean-clone CI run
(`build/signoff/sscg/spec/loop/<corner>`, `ten/loop.dat` not copied here). The parameter files before
the fix are the ones the loop bench made there (`agreement.params`), and scripts/model-params on the
same run's block figures gives them again line for line. The files after the fix are scripts/model-params
on those figures plus the new saff_loop_edge figure of the corner (`<corner>-agreement-after.params`).
The model runs are the loop bench's, with the tap 0 edge and the table added:

```
build/bin/sscg_model tenstep --params tt-agreement-after.params --coarse 32 --fine 710 \
    --frequency-hz 1599969487 --fine-gain-hz 116016 --kp-track 70 --ki-track 61 --iir 4 --dither 8 \
    --stagger 1 --compensate 1 --offsets 0,0,0 --start-edge-ps 19055.803 --tap0-edge-ps 85887.743 \
    --step-ps 300 --step-cycle 16 --step-cycles 10 --drift-cycles 6 --transistor-ps 11.7147 \
    --table tt-model-table-after.txt
runs/loop-agreement/compare.py ten/loop.dat ten/phase.txt tt-model-table-after.txt 19055.803 0.5113 1599969487 1.8
```

ss runs the same way with `--coarse 55 --fine 437 --frequency-hz 1600012497 --fine-gain-hz 118516
--kp-track 68 --ki-track 60 --start-edge-ps 19146.386 --tap0-edge-ps 86700.721 --transistor-ps -54.8065`
(compare.py start phase 0.3655, 1.71 V), and ff with `--coarse 18 --fine 523 --frequency-hz 1599945789
--fine-gain-hz 117812 --kp-track 69 --ki-track 61 --start-edge-ps 19006.874 --tap0-edge-ps 85781.813
--transistor-ps 23.5184` (start phase 0.5900, 1.89 V). ff's tap 0 edge is tap0_first_edge_s of the present
loopmeas on its record with the bench's meter options.

The threshold deck runs through scripts/run-deck on the run's header and cells files, as the model bench
runs it, with clk_int's edges from that corner's cml2cmos figures:

```
scripts/run-deck benches/saff_loop_edge.sp FOLDER clk_rise=81.780e-12 clk_fall=72.280e-12   # tt
```

At ss the edges are 101.430e-12 and 98.500e-12, at ff 67.030e-12 and 56.860e-12.

## Where the runs parted

At row 13 tap 3 led ref by 26.7 ps and the transistor SAFF called it late, while the model, whose tap
3 led by 39.6 ps, called it early (`tt-compare-before.md`). From there the model's codes ran apart at
rows 17, 19, 20 and 23 to 26. Over the record the latest tap called early led by 120.3 ps and the
earliest tap called late by 26.7 ps.

The decision is the SAFF's own. Its early outputs in the record cross vdd/2 227 to 291 ps after the ref
edge and sit at 0 or 1.8 V from 0.5 ns on to the next ref edge. clk_logic rises on ref_in's falling
edge, half a period later, so no decision reaches the logic late or is read as the previous one.
`saff-replay.py` drives a lone SAFF with the record's own ref edge and tap edge from ideal sources and
moves the tap (tt, cells of the run, `replay.txt`):

| Tap edge | Tap less ref at vdd/2 (ps) | Decision |
|---|---|---|
| row 13, tap 3 as recorded | −26.7 | late |
| the same, moved | −43.7 | late |
| the same, moved | −46.7 | early |
| row 23, tap 3, moved | −40.3 | late |
| the same, moved | −60.3 | early |
| row 23, tap 3 as recorded | −120.3 | early |

So the threshold is about −45 ps on the record's edges, which the loop's other elements do not move.
The tap rises in 207 ps (10 to 90 %) at tt, 257 ps at ss and 175 ps at ff in the records, against the
inverter-driven d of the saff bench. A linear ramp on the same ref edge gives a threshold of −3.3 ps at
a 30 ps rise, −21.7 ps at 100 ps and −45.5 ps at 207 ps.

The model's other timing was ruled out at this row. The reference edge (refbuf_loop_edge) lies within
0.7 ps of the record's in every row, and the model's taps 1 to 3 sit 10 to 13 ps earlier than the
record's because their delay placeholder is 572 ps against the 582.8 ps that loopmeas measures. That
moves tap 3 to a 39.6 ps lead but cannot explain a decision at 26.7 ps.

## Fix

A new deck, benches/saff_loop_edge.sp, drives the SAFF's d from the divider cell itself, clocked with
clk_int's edges from the cml2cmos bench, and loads the tap as tap 0 is loaded in the analog top (the
wire, the three hold flops' clocks, tap 0's inverter with the arm latches, and the three start gates,
which switch with the tap once it runs, with the two gates that each drives in its divider).
ref comes from the reference buffer with the loop bench's 100 ps ref_in edge and the other three SAFFs
on it. A first run finds the tap's edge, and a bisection on the ref edge then finds the lead at which
the decision turns, to a bracket under 2 ps. The model bench runs it whenever it runs the saff deck,
and scripts/model-params writes the bracket's middle as saff_threshold_ps and fails on a bracket wider
than 2 ps or turned round. The three placeholders are gone.

| Corner | Threshold (ps) | Bracket (ps) | Tap rise, deck / record (ps) | ref rise, deck / record (ps) |
|---|---|---|---|---|
| tt | −43.10 | 1.11 | 208.1 / 207 | 45.9 / 47.6 |
| ss | −58.39 | 0.60 | 287.6 / 257 | 65.2 / 58.4 |
| ff | −31.98 | 1.39 | 166.6 / 175 | 35.1 / 39.2 |

(schematic, saff_loop_edge deck on the CI run's header and cells files, `saff-loop-edge-<corner>.txt`)

## Agreement before and after

| Figure | Transistors | Model before | Model after |
|---|---|---|---|
| tt drift before the step (ps a cycle) | −1.115 | −0.823 | −0.823 |
| tt step correction, drift taken out (ps) | +11.715 | +18.560 | +11.962 |
| tt fine correction less its line (LSB) | −18.679 | −24.679 | −18.679 |
| tt step_agreement_pct | | 58.43 | 2.11 |
| ss step correction, drift taken out (ps) | −54.806 | −55.511 | −56.745 |
| ss fine correction less its line (LSB) | −26.464 | −27.464 | −26.464 |
| ss step_agreement_pct | | 1.29 | 3.54 |
| ff step correction, drift taken out (ps) | +23.518 | +18.846 | +18.846 |
| ff step_agreement_pct | | 19.87 | 19.87 |

(model, tenstep, `<corner>-agreement-before.txt` and `<corner>-agreement-after.txt`)

At tt every decision and fine code of rows 0 to 26 now agrees (`tt-compare-after.md`, eight rows
differed before). At ss the model before the fix called tap 2 early at row 22, where it lagged by
17.0 ps in the record and led by 5.4 ps in the model, and its fine code differed at row 24. After the
fix every row agrees (`ss-compare-after.md`) and the fine correction equals the transistors'. Its
agreement rose from 1.29 to 3.54 %, because the 1.29 % had come with a wrong decision.

At ff the table and the 19.87 % are unchanged, and the decisions part from row 19 on as before
(`ff-compare-after.md`). There every model tap lies 45 to 80 ps late against the record's
because the divider delay placeholders (572 and 597.4 ps) exceed the 524.8 ps that loopmeas measures
on the record. With 524.8 ps on all four taps the model repeats every decision and code of the ff
record and gives 1.01 %, with the measured threshold or any from −1 to −50 ps (model, tenstep, ff).
The delays were not changed here.

## What is left

On each record's own edges from ideal sources (`saff-replay.py`, the tap moved) the threshold lies at or
beyond the deck's, by up to 5 ps:

| Corner | Record edge used | Tap less ref, called late (ps) | Tap less ref, called early (ps) | Deck (ps) |
|---|---|---|---|---|
| tt | row 13, tap 3 | −43.7 | −46.7 | −43.10 |
| ss | row 22, tap 2 | −62.0 | −63.0 | −58.39 |
| ff | row 13, tap 3 | −31.6 | −36.6 | −31.98 |

The closest decision of the tt record, row 13's tap 3, leads by 39.6 ps in the model, 3.5 ps on the late side. The model's taps 1 to 3 sit
10 to 13 ps early there because of their 572 ps placeholder. With loopmeas's 582.8 ps as the delay of
all four taps (the run's own divider_delay_ps) tap 3 leads by 28.8 ps, every decision still agrees
and the tt agreement stays 2.11 %, so the 25.4 ps that tap 0's placeholder carries is no longer needed
once the threshold is measured. The divider delays are placeholders and were not changed here.

At ss the deck's tap rises in 288 ps against the record's 257 ps. The first version of the deck, with
the start gates' arm inputs low so that they did not switch, gave 259 ps at ss and −55.4 ps, but 189 ps
at tt against the record's 207 ps and −39.7 ps. The cause of the difference at ss was not found. The
model's decisions and agreement at ss are the same with either threshold (3.54 %), and with any
threshold from −20 to −70 ps.

The loop bench needs no change. It builds its parameter file with the model bench's saff deck, so the
model bench runs the new deck there too. The deck's ten ngspice runs take about 12 minutes at tt and
9 at ss, while the held run beside them took 4 minutes, so the loop bench will wait that much longer
for its parameter file. Neither bench was run again, and the model bench's own scenarios were not run
with the measured threshold.
