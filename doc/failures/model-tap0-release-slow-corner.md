# Model's tap 0 released one DCO edge early at the slow corner

The model starts tap 0's first count on the first DCO edge after the releasing reference edge plus
retime_delay_ps plus divider_sync_ps, which is 250 ps before that reference edge. Both keys are
placeholders, and divider_sync_ps was chosen for the start of taps 1 to 3 on tap 0's edges in the
typical transistor loop run. In the transistors the release of tap 0 goes through the hold flop on
ref, the divider's start gate and its synchroniser on the falling clk_int edge, and that path is
slower at ss and 125 C.

In the ss ten-cycle run of the clean-clone CI run on 482e4f5 the DCO edges lay 146.7 ps and 771.9 ps
after the releasing ref edge. The transistors started on the second and the model on the first, so
every model tap sat a whole DCO period early against ref from the first tap 0 edge on, while the DCO
and the reference agreed within about 1 ps. The transistor taps all lagged ref by 194 to 1768 ps before
the step and its fine code rose, and the model's taps lay around ref and it held its code. The first
decision differed at row 8 and the first fine code at row 11, and the model answered the step with
+16.4 ps against −54.8 ps (129.8 %). In the tt and ff records the transistors started on the edges at
+121.1 and +117.7 ps, where the model did too, so no one threshold serves all three corners.

The fix is to start the model's tap 0 as the run started it. The loop meter reports tap 0's first
edge (tap0_first_edge_s), and `tenstep --tap0-edge-ps` moves tap 0's first count by the whole DCO
cycle, at most one, that puts the model's first edge nearest to it. Started so, the model repeats every
SAFF decision and fine code of the ss record through row 21 and agrees within 1.3 % (model, tenstep,
ss, runs/loop-agreement/slow-corner.md). The tt and ff records need no shift and are unchanged. The
loop bench must pass the figure for the fix to reach the step_agreement row. The model's own release
threshold is still a placeholder, so its scenarios that release tap 0 without a transistor record
(whole, lockphase and the model bench) can start one DCO edge off at ss until a bench measures the
release path at every corner. This includes the loop bench's start in lock, whose reference delay
lockphase chooses. On this record's held run it puts the DCO edges 93 ps before and 532 ps after the
releasing ref edge, and with tap 0 one edge later the model drifts −4.63 ps a cycle instead of +0.025
(model, ss). The transistor run at that delay drifted −4.92 ps a cycle (runs/loop-start-lock).
