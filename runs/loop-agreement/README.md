# Agreement of the loop model with the ten-cycle transistor run, typical corner

The typical ten-cycle transistor run of the loop bench answers the 300 ps reference step with +27.6 ps of
DCO correction (drift before the step taken out), and the model started from that run's state answered
with +58.5 ps, so step_agreement_pct was 111.8 against the specification's 20. We compared the two runs
cycle by cycle, found where they part, and mended the model's reference timing. The model now repeats
every SAFF decision and every fine code of the transistor run from the release to the end, and the
agreement is 4.6 %.

## Records and commands

The transistor record is a fresh run of the same deck as runs/loop-tt-ten-corrected (schematic, tt, coarse
32, corrected fine code 710, kp_track 70, ki_track 62, IIR shift 4, dither shift 8, stagger, corrected
release). Its loopmeas table equals that run's `phase.txt` to 10⁻⁶ ps and its figures are the same
(`transistor-phase.txt`, `transistor-figures.txt`). The figures were taken with the loop bench's own meter
options:

```
build/bin/loopmeas --wave ten/loop.dat --end 4.686666760e-07 --vdd 1.8 --ref 'v(xtop.ref)' \
    --taps 'v(xtop.out0),v(xtop.out1),v(xtop.out2),v(xtop.out3)' --mc 'v(mc0),v(mc1),v(mc2),v(mc3)' \
    --clk 'v(xtop.clk_int)' --delay-taps 0,2 --supply 'i(vdd)' --step-time 2.645000052e-07 \
    --fine 'v(d_fine0),...,v(d_fine9)' --table phase.txt --early 'v(early0),v(early1),v(early2),v(early3)' \
    --step-cycles 10 --power-window 2.645000052e-07,4.353333420e-07 --settled-before 6 --start-band-ps 30 \
    --start-drift-ps 1 --tap-offsets 0,0.8333,-0.3333,0.5 --drift-cycles 6
```

The parameter file comes from `MODEL_DECKS="bias cml2cmos refbuf saff" scripts/model-bench params FILE`
with the sign-off run's header and cells files at tt (`agreement.params` is the one after the fix). The
model run is the loop bench's, with the new table option:

```
build/bin/sscg_model tenstep --params agreement.params --coarse 32 --fine 710 --frequency-hz 1599989650 \
    --fine-gain-hz 115938 --kp-track 70 --ki-track 62 --iir 4 --dither 8 --stagger 1 --compensate 1 \
    --offsets 0,0,0 --start-edge-ps 19051.764 --step-ps 300 --step-cycle 16 --step-cycles 10 \
    --drift-cycles 6 --transistor-ps 27.6092 --table model-table.txt
runs/loop-agreement/compare.py ten/loop.dat phase.txt model-table.txt 19051.764 0.5174 1599989650
```

compare.py reads the transistor record beside the model's table. Tap errors are loopmeas's. The
decisions are the SAFF outputs half a reference period after each ref edge, where the logic takes them
at clk_logic, and the tap sum is 4 less twice the early count. The fine code is read from the d_fine
bits just before the ref edge. The DCO lag of both runs is taken against the same grid, 26 + 2/3 DCO
cycles from each ref_in ramp start, with the clk_int edge at the start edge holding the model's whole
phase there. `compare-before.md` and `compare-after.md` hold the whole tables.

## Where the runs part

Before the fix, every model tap sat 140 to 175 ps earlier against ref than the transistor tap (t is the
transistor run, m the model, errors in ps):

| Row | e0 t / m | e1 t / m | e2 t / m | early t / m | fine t / m | DCO lag t − m (ps) |
|---|---|---|---|---|---|---|
| 4 | 265.2 / 122.2 | | | 0000 / 0000 | 710 / 710 | −0.41 |
| 5 | 472.5 / 330.6 | 788.9 / 614.3 | | 0000 / 0000 | 710 / 710 | −0.31 |
| 6 | 56.1 / −86.0 | 996.1 / 822.7 | 58.3 / −111.4 | 0000 / 1010 | 710 / 710 | −0.91 |
| 9 | 53.3 / −87.4 | 369.7 / 196.3 | 55.4 / −112.8 | 0000 / 1010 | 711 / 711 | −1.32 |
| 10 | −364.3 / −505.1 | 575.7 / 403.5 | −362.2 / −530.5 | 1010 / 1010 | 712 / 711 | −2.95 |
| 11 | −158.3 / −297.9 | 157.1 / −14.2 | −156.9 / −323.3 | 1010 / 1111 | 712 / 711 | −4.07 |
| 14 | −166.0 / −297.8 | 148.9 / −14.1 | −164.6 / −323.2 | 1010 / 1111 | 712 / 709 | −12.13 |

The DCO itself agreed through row 7, within 1 ps. The first decision to differ is at row 6, when tap 2
first counts, and the first fine code at row 10. From there the transistors raised the code to 712 and
the model lowered it to 704, so the model barely drifted before the step (−0.09 ps a cycle against
−2.50) and answered it twice as far.

In absolute time the taps of both runs rose within 1 to 6 ps of each other, apart from tap 0 (33 ps, see
below). The difference was the reference: the transistor run's ref rises 268.5 ps after each ref_in ramp
starts, and the model's rose 444 ps after it. The model took refbuf_delay_ps from the refbuf bench, which
drives ref_in with 1 ns edges and measures from their 50 % point. The buffer's Schmitt input makes the
delay follow the edge, and the same deck with the loop bench's 100 ps edge gives 218.2 ps from the 50 %
point, 268.2 ps from the ramp's start (schematic, refbuf bench with tedge = 100 ps, tt). No other cause
was needed. With the reference moved, the decisions and codes agree throughout, so the modulator residual,
the release corrections, the SAFF threshold, the code timing, the gains and the drift window leave no
mark on this record.

## Fix

The model bench now runs the refbuf deck a second time at the loop bench's 100 ps edge and takes
refbuf_delay_ps (218.2 ps) and refbuf_logic_delay_ps (223.0 ps) from that run, and the model adds half
the 100 ps ramp so that both delays count from the ramp's 50 % point, as the bench measures them. The
start and the rules of the loop bench are unchanged.

| Row | e0 t / m | e1 t / m | e2 t / m | e3 t / m | early t / m | fine t / m | DCO lag t − m (ps) |
|---|---|---|---|---|---|---|---|
| 6 | 56.1 / 90.0 | 996.1 / 998.7 | 58.3 / 64.6 | | 0000 / 0000 | 710 / 710 | −0.91 |
| 8 | −152.4 / −118.7 | 786.9 / 790.0 | −150.3 / −144.1 | 786.9 / 790.0 | 1010 / 1010 | 711 / 711 | −1.50 |
| 10 | −364.3 / −329.7 | 575.7 / 578.9 | −362.2 / −355.1 | 575.7 / 578.9 | 1010 / 1010 | 712 / 712 | −2.39 |
| 15 | −261.6 / −224.6 | 54.8 / 59.1 | −882.9 / −874.9 | 54.1 / 59.1 | 1010 / 1010 | 712 / 712 | −3.25 |
| 20 | −472.6 / −435.7 | 466.8 / 473.0 | −470.5 / −461.1 | −157.4 / −152.0 | 1011 / 1011 | 709 / 709 | −4.59 |
| 26 | 158.4 / 197.2 | 475.1 / 480.9 | −463.1 / −453.2 | 474.3 / 480.9 | 0010 / 0010 | 709 / 709 | −4.95 |

Every decision and fine code of rows 0 to 26 now agrees (`compare-after.md`).

| Figure | Transistors | Model before | Model after |
|---|---|---|---|
| drift before the step (ps a cycle) | −2.50 | −0.09 | −2.24 |
| step correction, raw (ps) | +2.57 | +57.61 | +3.95 |
| step correction, drift taken out (ps) | +27.61 | +58.47 | +26.34 |
| fine correction less its line (LSB) | −31.7 | −6.5 | −31.7 |
| step_agreement_pct | | 111.77 | 4.60 |

(model, tenstep, tt, `agreement-before.txt` with the parameter file of the 1 ns edge, which reproduces
runs/loop-tt-ten-corrected/agreement.txt exactly, and `agreement-after.txt`).

## Effect on the model bench

The new timing moves the model's reference against the DCO by a constant, which the loop figures see
only through their dependence on the start. The model bench at tt (stage one on the sign-off run's header
and cells files, all decks, `model-bench-tt.txt`) was run with the fix, and its scenarios were run again
on the same parameter file with the old timing (refbuf delays of the 1 ns edge, less the half ramp that
the model now adds):

| Row | Old timing | New timing |
|---|---|---|
| bandwidth_mhz | 0.540 | 0.546 |
| peaking_db | 2.25 | 2.39 |
| cold_lock_us | 20.319 | 20.319 |
| relock_us | nan | nan |
| triangle_error_ppm | 187.3 | 182.7 |
| ppr_db | 15.92 | 15.88 |
| monitor_error_pct | 0.0196 | 0.0196 |

(model, tt). relock_us is nan with either timing, as in the earlier records at ss and ff. The ss and ff
model benches were not run.

## What is left

Tap 0 rises about 35 ps late in the model against the transistors. Its divider delay is the placeholder
597.4 ps, which carries 25.4 ps seen on tap 0 in an earlier transistor run, while this run measures
565.5 ps on taps 0 and 2. With 572 ps, as on the other taps, tap 0 comes within 10 ps and the agreement
stays 4.60 %. The placeholder was left as it is.

The DCO lag of the transistors falls about 1 ps behind the model's at rows 8, 10, 13 and 16, each a
cycle in which one or two SAFF outputs go high, and by 4.9 ps at the end. Over the record a rising
decision goes with −0.39 ps and a falling one with +0.15 ps (least squares on the lag steps). The same
record read at the bench's grid instants, 268 ps later in each cycle, moves by up to 0.5 ps a cycle
against the ramp-start reading, so the transistor DCO carries sub-picosecond kicks inside the cycle that
the model has no part for. Part of it is the record's own scatter. In cycles 1 to 4, with every code
still and the taps held, the clk_int edges lie 0.18 ps rms (0.65 ps peak to peak) about a straight line
at the deck's 12.5 ps time step. The cause of the rest was not found here.

The recorded agreement took the DCO frequency over cycles 1 to 4 (1599989650 Hz, −7.37 ppm), as the bench
did then. The present bench takes cycles 1 to 3, which gives 1599983430 Hz (−12.14 ppm) on the same
record (`transistor-start-window-1-3.txt`), and with it the model gives 26.34 ps and 4.59 %
(`agreement-after-window-1-3.txt`). That difference is the short window's own scatter, not a fault of
loopmeas.

Only the typical corner was compared here. The slow corner of the clean-clone CI run on 482e4f5 is
compared in `slow-corner.md`, where tap 0's release in the model, not the reference, was the cause. Its typical record
parts from the model through the SAFF's threshold on the divider's slow tap edge (`typical-corner.md`). The loop bench was not run again, so runs/loop-tt-ten-corrected
still holds the old agreement. The refbuf deck at the 100 ps edge has not been run at ss and ff.
