Design review
=============

The plan was reviewed before any circuit existed by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it and reported only faults they could show.
A second reading of the plan and the specification added cases S1 to S4. The first closed loop at the typical
corner was then reviewed in the same way (D1 to D13), and so was the plan revised after it (P1 to P5) and the
work on the logic, the model and the corners (E1 to E15). Each row
gives the failing case, its severity, the fix, and the test or run that covers it now, with the corner and
whether the figure comes from the model or the schematic. Where a fix is not built or its row is not met, the
row says so and names the open item in the list of open items (``signoff/pending``).

Two things apply to many rows. The logic testbenches run under Icarus on a behavioural DCO, divider and SAFF
plant (``tests/rtl/``, ``make unit``). The ``logic`` command bench of the sign-off configuration closes the
Verilated digital top around the model's DCO, dividers and SAFFs instead (``sscg_logic_bench``, 66 cases from
cold lock at each corner's parameters to torn writes and refused register values), then runs the Icarus reset
test; its rows count failed checks and unknown outputs after reset. The recorded transistor loop runs (``runs/loop-*``) were
of the present design (``runs/loop-tt-ten``, ``runs/loop-ss-ten``, ``runs/loop-ff-ten``) were made before the
divider's new release synchroniser was merged, and the sign-off run repeats them on the present netlists.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - high
     - The divider sampled mc at mid-count while the logic changed mc near the reference's falling edge, so
       with a 45/55 % reference duty a tap could use one modulator bit twice and drop another.
     - mc is captured on the divider's own output edge and applies to the next count.
     - Divider bench ``divider`` on the real clock buffer at 1.1 times each corner's top frequency, mc edge
       swept from -2 to +2 ns, 45 % and 55 % duty, at tt, ss and ff, each at -40 and 125 °C. Row
       ``divider_count_errors`` reads 0 of 24 periods at all six (schematic, ``runs/divider-corners.txt``).
       The planted fault ``divider_mc_midcount`` is caught by both divider rows (schematic). The model's
       bit-use check reads 0 violations in 23,956 captures at ss, spreading off and on (model, bits, with the
       model's own release correction); the same check on the logic's release correction is pending
       (``model``). The ten-cycle transistor runs counted 51 periods with no error at tt, and 54 at ss with
       three runts just after the release of taps 1 to 3 (schematic, earlier divider).
   * - R2
     - high
     - Loop models put the modulator terms at 2.7 to 5 ps at 0.8 MHz bandwidth, over the jitter budget.
     - Bandwidth aimed low and held by gain calibration, detector and filter chosen in the model.
     - Not met. Five settings were tried in the model at tt, ss and ff, with FIR mode off as comparison. The
       chosen one gives 2.72 ps at ss with spreading on (model, attempt 3, placeholder device noise) against
       2.5 ps, and no setting tried held the 0.52 MHz floor with less. The background gain calibration is not
       built (``sscg:spec:jitter``, ``gain_calibration``).
   * - R3
     - high
     - At the fraction 2/3 with no spreading the modulator repeats 0,1,1 and the detector gain jumps.
     - Modulator dither sized in the model, background gain calibration.
     - Model phase transfer at tt, ss and ff, spreading on and off, 5 and 20 ps: worst peaking 1.54 dB at tt
       and ff, 0.85 dB at ss (model, attempt 3, dither ±2^-8). The logic's reset value of the dither is still
       ±2^-25, and the background gain calibration is not built (``gain_calibration``). The sign-off row waits
       for the model bench (``sscg:spec:peaking``).
   * - R4
     - high
     - The triangle reaches the DCO only through the integral path, so the loop slips or trips loss of lock.
     - Two-point feed after the IIR, scaled by the measured fine range and trimmed in the background; lock
       judged on the integral alone; settings take effect at the triangle's top.
     - Built in the logic. Logic testbenches: ``tb_digital`` with the feed 10 % off either way held lock and trimmed
       the right way within three periods, ``tb_mistrim`` with the feed held 20 % off never lost lock over two
       periods, and ``tb_registers`` checks settings at the triangle's top (Icarus). The model's triangle row
       over ten periods needs the model to run the whole logic top (``sscg:spec:triangle_error``).
   * - R5
     - high
     - A dropout inside a band-search gate makes the trial read fast at any code.
     - Void gates that restart the search, reruns when the code sits at an end, cal_fail after three searches,
       a void flag on monitor gates.
     - Logic testbench ``tb_band_search``: a dropout in each of the six trials' gates made the gate void and the
       search then locked, bands 4 % off either way ended 0.65 % and 0.54 % from the target, and every case
       that cannot succeed ended in cal_fail. ``tb_monitor`` checks the void monitor gate (Icarus).
   * - R6
     - high
     - clk_mon does not run during reset, so its flops stay unknown; a dead DCO hangs the handshake.
     - Asynchronous assert and synchronised release of reset in every domain, a clk_mon-alive flag, a timeout
       on every handshake.
     - Logic testbench ``tb_reset`` holds clk_mon and tap0 still after reset: no output unknown
       (``logic.reset_unknown_outputs``) and cal_fail when clk_mon never starts. ``tb_band_search`` stops
       clk_mon at trial 3 and expects cal_fail (Icarus).
   * - R7
     - high
     - Lock and registers sat in the clk domain, which stops with the reference.
     - Lock outputs from clk_mon, registers on pclk.
     - Logic testbench ``tb_digital``: lock fell 76 to 80 ns after the reference stopped, status was read during
       the 10 µs dropout, and relock took 1.27 and 2.61 µs from the reference's return (Icarus, behavioural DCO
       at typical steps). The model's relock row waits for the model to run the whole logic top
       (``sscg:spec:relock``).
   * - R8
     - high
     - Relock budgeted inconsistently, and the first divider edge after release came 0.3 to 2.8 ns late.
     - One 64-cycle window, codes held and the loop resumed in its own gear, release retimed to the reference
       edge.
     - Row ``divider_first_edge``: first edge 0.52 and 0.53 DCO periods at tt, 0.65 and 0.82 at ss, 0.66 and
       0.59 at ff, at -40 and 125 °C (schematic, divider bench, with the release synchroniser that mended the
       1.89 at ss, -40 °C). Relock in the logic bench as in R7. Model
       relock at every corner is pending (``sscg:spec:relock``).
   * - R9
     - medium
     - A common release of all taps leaves tap k offset by up to one DCO cycle.
     - Taps released one a cycle, tap k on tap 0's output edge, and the whole-cycle offset that leaves
       corrected in the logic (see D3).
     - Logic testbench ``tb_release`` (Icarus, ``make unit``) checks the offsets of ``rtl/tap_control.sv``
       over the eight delay-line states, three start phases, three DCO errors from -5000 to +3000 ppm and four
       fractions, FIR mode on and off, and shows the old release to miss. The model's relock check over the
       eight states gives a bandwidth spread of 3.7 % and a jitter spread of 8.2 % (model, ss, attempt 3, with
       the model's own correction), so the jitter spread is over its 5 % target; the check on the logic's
       correction is pending (``model``). The closed transistor loop uses the corrected logic, and its runs
       wait for the sign-off run (``sscg:spec:lock_every_corner``).
   * - R10
     - medium
     - With the MIM corner the band edges move enough to miss 1.64 GHz at the slow corner.
     - Coarse range set from the tank's worst capacitance shift, coverage taken at fine mid-code.
     - DCO band bench ``dco_bands`` over every band at fine 0, 512 and 1023, inside the model bench: 1.3993 to
       1.8242 GHz at tt, 1.3175 to 1.7295 GHz at ss and 1.4805 to 1.8946 GHz at ff, smallest overlap 101.3, 97.3
       and 104.9 MHz (schematic, model bench). The 6.4 MHz overlap of earlier runs was a false operating point
       of the res_xhigh_po side resistors. The extracted layout is pending (``dco_layout``).
   * - R11
     - medium
     - The planned transistor loop ran 30 to 60 minutes, over the sign-off limit.
     - Start in the tracking gear from preloaded codes; a whole run only at tt, ten cycles from lock at every
       corner.
     - The loop bench's ``minutes`` key is 110. Recorded wall times on a loaded machine: 59 min for the earlier
       80-cycle whole run at tt, 38 min for the ten-cycle run at tt beside a two-cycle whole run, 30 min for the
       ten-cycle run at ss, and 6 min for each four-cycle check run (schematic, ``runs/loop-*``). The whole run
       on the present bench is pending (sign-off run).
   * - S1
     - high
     - A reference dropout shorter than the eight-cycle detector leaves the taps split for good while lock
       stays high.
     - Any missed reference cycle counts as a dropout and realigns the taps.
     - Built in the dropout detector, armed while lock is up (see P4). Logic testbench ``tb_dropout`` covers the
       quiet reference and missed cycles, and a copy with the rule armed without lock fails it in 5 checks
       (Icarus).
   * - S2
     - high
     - Taps released on reference edges start a fraction of a DCO cycle apart that depends on the start
       phase and the frequency error, and keep that offset.
     - Taps 1 to 3 are released on tap 0's output edge and their whole-cycle offset is corrected in
       ``rtl/tap_control.sv``.
     - Logic testbench ``tb_release`` over the eight delay-line states, start phases of 0, 0.37 and 0.81 DCO
       cycle and DCO errors of -5000, 0 and +3000 ppm (Icarus). The model's relock check as in R9 (model, ss).
       The analog top retimes each release in a flop; the transistor loop on the present design is pending
       (sign-off run).
   * - S3
     - medium
     - Monitor gates aligned with a 2000-cycle triangle start at the same prescaler phase every period, so
       averaging cannot refine the spread depth.
     - A 2002-cycle triangle while depth is measured, averaged over 40 periods.
     - Not built. The host can set a 2002-cycle period and aligned gates, which ``tb_registers`` checks, but
       nothing averages the 40 periods (``monitor``).
   * - S4
     - high
     - Lock can rise from a stale clk-domain bit as the reference returns, before the taps are realigned.
     - clk_mon holds the dropout until the clk domain acknowledges that its lock is cleared.
     - Logic testbench ``tb_dropout``: hold and acknowledge, and a stale acknowledge (Icarus).

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - D1
     - high
     - The first loop limit-cycles, with 8 ps rms of deterministic jitter at 2/3 and 6 ps with spreading on
       at the typical corner, and its phase transfer misses both loop rows at 5 ps.
     - Detector, filter and dither chosen in the model for jitter at ss and the bandwidth floor at every
       corner.
     - Model, five attempts at tt, ss and ff. The first loop's settings give 8.4 ps spreading off and 6.3 ps
       on at tt, and 2.2 MHz with 4.6 dB at 5 ps (model, attempt 1). The chosen settings give 0.528 to 1.290
       MHz and at most 1.54 dB at every corner, and 2.72 ps at ss with spreading on (model, attempt 3), so the
       jitter row is not met (``sscg:spec:jitter``): 2.66 ps at ss in the model bench of the sign-off run on
       17d00c0, with the gains as the calibration sets them (see E1). The T/2 stagger is in the analog top (see P5), the corrected release in the logic, and the loop
       bench runs these gains, scaled by each corner's fine gain, with IIR shift 4 and the 2^-8 dither. The
       behavioural settling runs gave 5.5, 3.2 and 6.2 ps of deterministic jitter at tt, ss and ff
       (behavioural, loop bench hand runs). Judged on the digital top over eight start cycles, the bandwidth
       with spreading off falls to 0.19 to 0.26 MHz (see P1).
   * - D2
     - high
     - The lock detector cannot fail, since at ki = 4 the integral never leaves its window: lock rose with the
       dividers slipping at 20,000 ppm and with one tap stuck.
     - Lock judged on phase and frequency: tap-sum balance, no long one-sided runs, every tap toggling, the
       integral steady and no slip of tap 0.
     - Logic testbench ``tb_lock``: true lock at cycles 65 to 113, never with slips of 20,000 and 100,000 ppm or
       a stuck tap while the fraction moves, lock falls on a one-sided sum (Icarus). The fixed-fraction exemption of the toggle rule is gone: a tap quiet for 256
       cycles is probed, and stuck taps at a fixed fraction now keep lock low (see E7). The planted
       fault ``lock_any_tap_toggles`` fails row ``logic_bench``.
   * - D3
     - high
     - R9 is not mended: released on tap 0's edges, the taps keep offsets that change from start to start,
       and with them the jitter (4.3 to 8.1 ps) and bandwidth (1.6 to 2.1 MHz).
     - Taps 1 to 3 swap their first bits until the whole-cycle offset left by their release is gone, and the
       loop waits for it (``rtl/tap_control.sv``).
     - Logic testbench ``tb_release`` as in R9 and S2 (Icarus). Model relock over the eight states: 0.40 to 2.1
       MHz and 3.9 to 8.6 ps with the release as built, 3.7 % bandwidth and 8.2 % jitter spread with the
       correction (model, ss, attempts 1 and 3). The jitter spread is over 5 %, of the order of the estimate's
       own scatter between start phases (6 %). With 80,000-cycle records the spread is 1.48 % (tt) and 1.44 %
       (ff) for jitter and 3.5 to 4.1 % for bandwidth (model bench).
   * - D4
     - high
     - The step figures measure the modulator: 417 ps of a 479 ps step correction was the modulator residual,
       the settling rule was loosened after the run, and a nan passed.
     - The DCO's phase taken from clk_int against a grid locked to the reference, rules fixed in the bench
       before any run, a figure that cannot be formed fails.
     - Measurement tests (``make unit``): the modulator pattern on the taps leaves every phase figure
       unchanged, steps of both signs, a wandering and a drifting DCO never count as settled, and a DCO that
       stops or a record that ends early fails. The start rule also bounds the DCO's own drift before the step
       (1 ps a cycle) and each tap's place against tap 0 (half a DCO period). The ten-cycle transistor runs
       read -14.4, -46.7 and -10.2 ps at tt, ss and ff for a 100 ps later reference at cycle 16, the wrong sign
       at tt and ss, with the start not settled at tt and ff and tap 2 a period late at ss (schematic, loop
       bench in the sign-off run on 45f15cd). The model could not be started within 5 ps rms of those runs, so no agreement is
       printed (``sscg:spec:lock_every_corner``, ``sscg:spec:step_agreement``, ``tap2_release``).
   * - D5
     - high
     - The divider stops counting at tt and ss at -40 °C, where the slave write loses to its keeper, and no
       bench ran cold.
     - Counter latches that hold through clocked gates, so no write fights a keeper; divider rows at both
       temperature ends.
     - Rows ``divider_count_errors`` and ``divider_first_edge`` at tt, ss and ff, each at -40 and 125 °C: no
       miscount at any of the six, first edge 0.51 to 0.83 DCO periods (schematic, divider bench hand runs,
       with the release synchroniser and the held output latch preset).
   * - D6
     - high
     - Open coarse switches see 2.2 V (tt) to 2.59 V (ff, -40 °C) gate to drain, over the 1.95 V to which the
       kit models its 1.8 V devices.
     - Open sides held at a bank reference of 0.55 vdd, closed sides at 0.12 vdd, mirror ratio 22.
     - Row ``dco_device_stress`` at tt, ss and ff, each at -40 and 125 °C: at most 1.831 V at tt, -40 °C, 1.729 V
       at ss and 1.929 V at ff, 125 °C (schematic, dco_stress bench in the sign-off run). The fast corner keeps 20
       to 30 mV of margin. The false operating point at tt, 125 °C came from the coarse side resistors'
       res_xhigh_po model; on res_high_po that point reads 1.831 V (schematic, dco_stress bench).
   * - D7
     - high
     - CI took 85 minutes: the fast-corner loop deck had no operating point and ran into its limit, and the
       slow and typical runs took about an hour each.
     - A plain resistor in the buffer's feedback and the tail filter, so source stepping keeps a DC path;
       the loop bench stops a deck at once when its operating point fails; lock at ss and ff by the two runs.
     - Row ``dco_operating_point``: the DCO, bias and buffer with their loads converge at tt, ss and ff at -40
       and 125 °C (schematic, dco_op bench). The loop deck holds realign high from its operating point and
       takes the logic's reset on an edge, and the divider presets its held output, so the ten-cycle deck
       converges at ff by true gmin stepping and at tt and ss by dynamic gmin stepping (schematic, loop bench
       hand runs). Before the buffer fix the loop bench stopped the ff deck 106 s after it started (schematic, ff).
       The loop bench now lets ngspice keep trtol 7 and folds the check run into the ten-cycle run, 57 to 76
       CPU-seconds a reference cycle against 89 to 115 before; the sign-off's CPU time is in the closing
       record of the sign-off run.
   * - D8
     - medium
     - The fine bank is 0.33 LSB short at each 16-code rollover, and with mismatch the 511 to 512 step spreads
       12 to 113 kHz.
     - One inverter and one gate line a fine unit.
     - DCO fine-step bench ``dco_fine_steps`` at tt: rollover steps of 0.90 to 1.06 LSB, read to about 0.15
       LSB (schematic). The mismatch rows are pending (``sscg:spec:fine_dnl_mismatch``,
       ``sscg:spec:band_overlap_mismatch``, ``mismatch_bench``).
   * - D9
     - medium
     - DCO and buffer benches used an ideal bias. On the real one the DCO drew up to 9.9 mW with the pair in
       triode at ff, and the tail gate's 200 MHz pole passed bias noise times 31.
     - Real bias in every DCO and buffer bench, a 440 kHz pole on the tail gate, mirror ratio 22.
     - DCO benches on the real bias at tt, ss and ff, each at -40 and 125 °C: DCO current 1.46 to 3.88 mA
       (schematic, dco_op bench). Not met in two places: 7.3 mW at ff and 125 °C against the DCO's 6 mW
       budget, and a swing of only 0.30 V peak to peak at ss, 125 °C, coarse 0 (schematic, dco_stress bench).
       An amplitude control is open. The noise and ISF benches were run again with the tail filter, whose
       low-passed noise the fit now bounds without a negative term: a_white 0.78, 6.5 and 0.64 rad² Hz,
       a_flicker 3.5e3, 6.9e6 and 2.9e8 rad² Hz², free-running jitter from 1 to 100 MHz 89, 337 and 1165 fs
       at tt, ss and ff (schematic, dco_isf bench). The ff sensitivities are outside the kicks' linear range.
   * - D10
     - medium
     - The divider bench ran below the fast corner's top from a sharper clock than clk_int, and took its first
       edge off the lock pattern.
     - Divider bench on cml2cmos with its real loads at 1.1 times each corner's top, first edge at 26 + 2/3.
     - Divider rows at 2.014, 1.921 and 2.075 GHz at tt, ss and ff, each at -40 and 125 °C: 0 miscounts, first
       edge 0.52 to 0.82 DCO periods at all six, after a release synchroniser on the falling clk edge mended the
       1.89 at ss, -40 °C (schematic, divider bench). The planted fault ``divider_mc_midcount`` gives 1.23 and
       1.08 and a miscount at tt and ff, -40 °C (schematic, patched copy).
   * - D11
     - medium
     - The modulator dither did nothing, gain steps were too coarse for calibration, register settings crossed
       unsynchronised, and the first edges after a dropout reached the filter before the hold.
     - Dither sized in the model, gains in 1/16 and 1/4096 LSB, settings through a handshake applied at a
       defined cycle, an asynchronous hold on dropout, the feed after the IIR.
     - Logic testbenches: ``tb_registers`` (torn write, settings at the triangle's top), ``tb_dropout`` and
       ``tb_digital`` (hold, relock) (Icarus). The model chose a ±2^-8 dither (model, attempt 3) and writes it
       as a register, and it is now the logic's reset value with the chosen gains and IIR shift, so the
       product locks on its reset values alone (model test). The background gain correlation is built
       (``rtl/gain_control.sv``, ``tb_gain_control``) but does not hold the band, so it is off after reset
       (``gain_calibration``).
   * - D12
     - medium
     - Several figures had no recorded run, the datasheet kept a replaced divider's power, this table
       claimed R9 and S2 covered at every corner, and the simulated cycle count was the one asked for.
     - Record runs, print what was simulated and check that the run reached its end.
     - The loop bench prints the reference edges found in the waveform and fails a run that did not reach
       its end (measurement tests). The README, datasheet and this table give each figure with its run and
       corner. Static reading at the next review.
   * - D13
     - medium
     - Decks hard-coded the kit's install path, and CI did not install perl and python3 for Verilator.
     - ``$PDK_ROOT`` everywhere, both installed by ``.ci/run``.
     - ``.ci/run`` on a clean clone with an empty HOME (the landing CI of each commit).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - P1
     - high
     - A ±10 % gain error around 0.55 MHz reaches 0.495 MHz, and two short fine-step gates read the fine
       range to ±30 % a count.
     - Loop aimed at 0.58 MHz and held at 0.52 to 0.64 MHz; fine range from two 150-cycle gates.
     - Model bench rows ``bandwidth`` and ``peaking`` on the digital top, worst of spreading on and off at 5
       and 20 ps over eight start cycles. With the ±2^-25 reset dither the spreading-off state depended on
       the start, down to 0.255, 0.188 and 0.193 MHz at tt, ss and ff. With the ±2^-8 dither from reset the
       worst case is 0.540, 0.577 and 0.538 MHz, peaking at most 2.30 dB (model on the parameter files of the
       last sign-off run). With spreading off at 5 ps the loop runs at 1.16 to 1.29 MHz, about twice the
       20 ps figure, which no calibration trims (``gain_calibration``). The other three cases lie at 0.526 to
       0.645 MHz, near the plan's 0.52 to 0.64 MHz. The fine range is measured as planned.
   * - P2
     - high
     - With the feed after the IIR, "integral less feed" subtracts the feed twice, and a stuck tap in closed
       loop passes a balance test.
     - Integral judged alone, every tap's decision must toggle, thresholds sized on a mistrimmed feed, a slip
       and a stuck tap.
     - Logic testbench ``tb_lock`` (stuck taps never lock) and ``tb_mistrim`` (feed 20 % off, lock held) (Icarus).
       In the model on the digital top the feed 20 % off gives 167 to 216 ppm of triangle error with lock held
       (model bench), and a quiet tap is probed instead of the toggle rule being waived at a fixed fraction (see E7).
   * - P3
     - high
     - A whole typical run that settles, steps and gives ten cycles for agreement is 124 to 134 cycles, 91 to
       98 minutes.
     - Agreement from the ten-cycle run started in lock at every corner; the whole run at tt only settles and
       holds lock, 80 cycles.
     - Loop bench built this way, with the step at cycle 16 after a settled start. The whole run at tt needs
       about 70 cycles before the lock detector can judge, 84 to 100 CPU-minutes, so it runs with ``make loop``
       (``sscg:spec:lock_typical_transistors``). No agreement figure yet (``sscg:spec:step_agreement``).
   * - P4
     - medium
     - A missed-cycle rule fires on a slip during acquisition, and each false dropout restarts in the
       tracking gear.
     - Missed-cycle rule armed only while lock is up; resume in the gear the loop was in.
     - Logic testbench ``tb_dropout`` (missed cycles armed by lock; a copy armed without lock fails 5 checks) and
       ``tb_band_search`` (cold lock with bands 4 % off, 16.5 and 17.3 µs) (Icarus).
   * - P5
     - medium
     - A T/2 stagger taken from clk_int's high time gives threshold steps of 73 and 135 ps at 45 % duty, not
       half the unstaggered step.
     - With the stagger, a row holding clk_int's duty to 50 ± 1.5 %, or the staggered edge from the other tank
       side.
     - The staggered edge is taken from the other tank side: a second cml2cmos on the swapped tank clocks
       the dividers of taps 1 and 3, so the offset does not depend on clk_int's duty. Rows ``stagger_error``
       (at most 3 % of half a DCO period) and ``stagger_missing_edges`` on the ``stagger`` bench at every
       corner and both temperature ends: 1.00 to 1.42 % and no missing edge at tt, ss and ff at -40 and
       125 °C (schematic, stagger bench, with the buffer nodesets removed). The second buffer and its bias cost 1.2 to 2.2 mW and move the DCO by -0.08 %.

Review of the corners work
--------------------------

Held on the design after the work on the logic, the model and the corners. The first nine rows below are
repairs of the logic and the model. E2 to E4, E10, E11 and E14 concern the loop on transistors, and E12 waits
for the DCO's layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - E1
     - high
     - The model scaled Kp, Ki and the feed by the fine curve's local slope (101.25 kHz at ss), while the
       calibration scales them by the whole fine range (118.9 kHz), so the loop rows were of a loop that is not
       built.
     - The model takes the fine step as the calibration counts it, from two 150-cycle gates at fine 0 and
       1023 in whole prescaler counts.
     - Model test ``gains and feed from the calibrated fine step`` (counts 239 and 261 give kp 56, ki 52 and
       the feed 27,900; the local slope would give kp 26). Every model row before and after on the three
       schematic parameter files (``runs/model/calibrated-step.md``). On the model bench's ss file the
       bandwidth fell to 0.477 MHz at the old reset Kp, so KP_TRACK was raised from 82 to 86 (model,
       ``runs/model/attempt-7.md``), which gives 0.543 to 0.560 MHz worst of 32 sweeps at the three corners on
       those files, and 0.540, 0.518 and 0.553 MHz at tt, ss and ff in the sign-off runs on 2408e50 and 17d00c0 (model bench).
       The spreading-off 20 ps case then runs at 0.63 to 0.69 MHz, over the plan's window of 0.52 to
       0.64 MHz, and the jitter at ss rises (``sscg:spec:jitter``).
   * - E2
     - high
     - The loop deck's DCO runs 309 and 420 ppm fast at tt and ff against the preload deck, because trap
       integration and the XSPICE breakpoints shorten its step, so no ten-cycle run starts settled.
     - Codes corrected once from the loop deck's own held cycles.
     - Loop bench, ``start_error_before_ppm`` and ``start_error_after_ppm`` at every corner from a three-cycle
       held run of the same deck, and the meter's test ``loop_frequency_off`` (a step after the window must
       not tilt the reference period). Most of the 309 and 420 ppm was the meter's reference period tilted by the step (failure note
       on the start error tilted by the step). In the clean-clone CI run on 482e4f5 the held runs read +288.4,
       -287.1 and +54.3 ppm at tt, ss and ff, and the ten-cycle runs at the moved codes -20.8, +0.6 and
       -16.4 ppm (schematic). Device bypass, tried to save time, spoiled the ff start and was taken out
       (failure note on device bypass). The start is settled at ff, not at tt and ss
       (``sscg:spec:lock_every_corner``). Placing the start by the reference's phase did not help, because
       tap 0 is released by a ref edge (failure note on the start placed by the reference's phase,
       runs/loop-start-lock).
   * - E3
     - high
     - The 100 ps step is under the 104 ps threshold spacing, and the "wrong sign" is the start's drift.
     - A 300 ps step after a settled start, the sign judged with the drift taken out.
     - Loop bench: 300 ps step at cycle 16, drift of the six cycles before it taken out of the DCO's own
       phase and the fine code (the meter's test ``loop_step_drift_taken_out``). The fine correction
       has the step's sign at every corner (-1). The step corrections are +11.7, -54.8 and +23.5 ps at tt, ss
       and ff, the ff start settled and the tt and ss starts drifting -1.11 and -4.94 ps a cycle (clean-clone
       CI run on 482e4f5, ``sscg:spec:lock_every_corner``).
   * - E4
     - high
     - No agreement figure can come out: its transistor figure is drift, and the model's start is fitted to
       tap errors.
     - The model starts from the transistor run's measured DCO phase, frequency, codes and release cycles.
     - ``tenstep`` started from the run's own state (model tests ``step with its drift taken out``, ``step
       agreement`` and ``release offset sign``) and
       ``step_agreement_pct`` at every corner. Three model faults were found against the transistor
       records and mended: the reference buffer's delay taken at a 1 ns edge (failure note on the model's
       reference edge), tap 0 released one DCO edge early at ss (the model now places tap 0's first count by
       the run's first tap 0 edge, failure note on the model's tap 0 release at the slow corner), and the
       SAFF threshold taken on the saff bench's fast data edge (now measured on the divider's own tap edge,
       failure note on the model's SAFF threshold). The model then repeats every SAFF decision and fine
       code of the tt and ss records (runs/loop-agreement). In the clean-clone CI run on e177f74 the
       agreement is 2.1, 3.5 and 19.9 % at tt, ss and ff, met at every corner, although the tt and ss
       starts drift.
   * - E5
     - high
     - The relock rule against the run without the dropout measured the loop's own wander.
     - relock is timed to the first edge from which lock holds 600 cycles, the 32-cycle mean frequency stays
       within 100 ppm, and the 32-cycle mean DCO phase stays within the band of the 600 cycles before the
       dropout plus 10 ps.
     - Rule written in the loop model's notes before its first run, with model tests on records of known
       answer (settling cycle, 9 and 11 ps against the band, 50 and 150 ppm, a lock drop, empty and garbled
       records, the worst picked in both orders). Not met: lock is back in 1.27 to 1.80 µs in every case, but
       only the two later spreading-off dropout phases meet the rule at each corner (1.27 µs), and every
       case that fails also fails the rule on the same run without the dropout, because the band of 600
       cycles holds 0.3 of a triangle period with spreading on and 11 to 12 ps with spreading off (model,
       ``runs/model/relock-e5.md``; ``sscg:spec:relock``).
   * - E6
     - high
     - Lock rose with the dividers slipping at 30,000 to 150,000 ppm, because the slip check had no source.
     - The analog top brings divider 0's output out as tap0 through a buffer. ``slip_check`` counts tap 0's
       edges in each reference cycle (a Gray count crossing into clk), in the digital top and in the d_cosim
       wrapper alike.
     - Logic bench slip cases at ±50,000 and ±100,000 ppm (lock never up, 194 to 391 slipped cycles in
       4000). With the check removed by the deliberate test bug ``slip_check_removed`` they fail, which the
       unit-test stage ``tests/logic/run-bugs.sh`` checks on every CI run. Icarus bench ``tb_slip_check``.
       The ten-cycle loop run at tt ran with the port, one tap0 edge a cycle (schematic,
       ``runs/loop-tt-ten-tap0``).
   * - E7
     - high
     - A stuck tap at a fixed fraction gave lock, and dropping the fixed-fraction exemption would flag true
       locks.
     - A tap quiet for the lock window is probed through its own modulator bits, and lock needs every tap
       toggled or answered.
     - Logic bench: each tap stuck early and late, spreading on and off (16 cases), keeps lock low, the stuck tap
       answering none of its probes; a true lock with spreading off locks at 2.33 µs with 17 of 18 probes
       answered. ``tb_lock``'s four stuck-tap cases at a fixed fraction, listed misses before, pass. The
       planted fault ``lock_any_tap_toggles`` fails 17 checks. With and without the probe the model gives the
       same jitter at ss spreading on and off and the same worst bandwidth and peaking at every corner; the
       largest change of one sweep is 0.9 % (model, ``runs/model/probe.md``). A tap released a period late is
       not caught: lock rises in five of six such cases, listed misses (``late_tap_lock``).
   * - E8
     - high
     - The dropout freeze was asserted asynchronously while clk still ran, so the held fine code could be torn.
     - Only the quiet-reference rule freezes asynchronously. The missed-cycle rule holds the loop through a
       synchroniser from a clk edge, and mon_lock and the core's lock cross through synchronisers.
     - Logic bench dropouts of 1 to 6 cycles and 10 µs at seeded phases: no held code changes while clk is
       stopped, and the held codes stay from the third clk edge after the hold. Two deliberate test bugs
       (the missed-cycle rule on the asynchronous freeze, the hold removed) fail 6 and 13 checks. Crossing
       table in the loop logic notes. Not met in four of twelve short dropouts (4 to 6 cycles): the
       quiet-reference rule fires 103 to 112 ns after the first missing edge, so the freeze can rise within
       a few nanoseconds of the returning clk edge. They stand as listed misses (``quiet_freeze_margin``).
   * - E9
     - high
     - The path from early to the fine code was 126 gate levels against half a reference cycle.
     - The filter computes its five next states from registers, and early only selects one.
     - ``tb_loop_filter`` runs the former filter alongside on 60,000 random cycles with no difference. Yosys
       gate levels from early to the filter's registers, 127 before and 12 after (``scripts/logic-timing``,
       loop logic notes). Unsized at the ss Liberty the path arrives at 17.00 ns against 16.67 ns, and the
       path between the filter's registers, 34.65 ns against a whole cycle, needs the flow's sizing
       (``sscg:spec:flow_setup_slack``). The model's replay of the recorded typical run gives the same
       count before and after the change, 12 of 79 fine codes (model, tt). The recorded run predates the
       logic's release correction, which the replay cannot switch off; on a copy of the logic without it
       the model repeats the old record, 41 of 79 (``runs/model/replay-tt-before-release-correction.txt``).
   * - E10
     - high
     - Tap 2's release: no fixed delay serves launch-to-hold from 384 ps at ff -40 °C to 711 ps at ss 125 °C.
     - Holds armed on one tap 0 edge and taps started on the next through a start gate, taps 1 and 3
       through a retiming flop on clk_int (failure note on the release path longer than a DCO period).
     - ``stagger_tap_place`` below, and the ten-cycle runs: taps 1 to 3 within 0.006, 0.171 and 0.173 of a
       DCO period of their places at tt, ss and ff (runs/loop-bypass-try). The path from the launching edge
       to the synchroniser leaves 103 to 333 ps to the catching edge over the three corners at -40 and
       125 °C (runs/stagger-release).
   * - E11
     - high
     - The stagger row takes offsets modulo a period and passed tap 2 a period late.
     - A row on each tap's whole-cycle place against tap 0 at the lock code and both temperature ends.
     - ``stagger_tap_place`` (at most 0.25 of a DCO period, no modulo): 0.005 to 0.008 at tt, ss and ff at
       -40 and 125 °C after the repair, where the same bench put tap 2 a whole period late at tt 125 °C and at
       ss before it (runs/stagger-release). Known-answer tests in tests/stagger/run.sh.
   * - E12
     - medium
     - The fine range is 7.8 % at 119 kHz a step, so the overlap row says little of margin.
     - Fine range brought to ±3 % when the DCO is re-centred for its layout.
     - Open, with the layout (``dco_layout``).
   * - E13
     - medium
     - The background gain calibration, one register bit away, put ss and ff outside 0.52 to 0.64 MHz.
     - Taken out until a scheme is measured.
     - ``gain_control`` and registers 0x19 and 0x1a are gone (they read 0, ``tb_registers``). The scheme that
       can be measured is described in the loop logic notes and not built (``gain_calibration``).
   * - E14
     - medium
     - The whole typical transistor run left sign-off.
     - Back in sign-off from the corrected codes, as the one long bench.
     - Open (``sscg:spec:lock_typical_transistors``, ``ci_cpu_budget``). The whole run starts at once from
       codes its own search and held run confirm (``make loop``). Before the new release it raised lock at
       cycle 87 but ran 128 ppm fast over its last 32 cycles, still pulling in
       (runs/loop-tt-whole-corrected). Put in sign-off as the long bench started first, it had reached
       about cycle 38 of 88 after 44 CPU-minutes in a clean-clone CI run and would have passed the bench's
       time-out and CI's 105 minutes, so it is out of sign-off again. A fourth run, 80 cycles started 150 ps
       from a start that the model had chosen, did not lock (runs/loop-start-lock). With tap 0 released as
       the transistors release it, the model puts lock's rise at cycle 88 at best, so a run that shows lock
       needs at least 96 cycles, about two CPU-hours.
   * - E15
     - medium
     - Device noise adds nothing to the jitter, and gains alone cannot reach 2.5 ps with the bandwidth floor
       held.
     - A second filter pole near 1.5 MHz or a finer threshold grid, once the specification is built.
     - Open (``sscg:spec:jitter``). The DCO noise bench now fits the tail's low-passed noise without a
       negative term (schematic, dco_isf bench at tt, ss and ff).

Later finds
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - L1
     - high
     - Cold lock over 25 µs at many DCO places within a count.
     - Start code with the bow, acquisition by the first swing's mean.
     - ``cold_lock_place`` (model bench, 101 places).
   * - L2
     - high
     - The model started the DCO from 0.2 µs placeholders.
     - Start-up deck in the model bench, tank noise as its disturbance.
     - ``dco_startup`` (model bench).

The review also passed on smaller finds. The stagger bench reused two clock measures without resetting them;
they now have names of their own, are reset before each use, and a missing clock edge is counted, with no
figure moved at the six points (schematic, ``runs/stagger-corners-reset.txt``) and known-answer tests in
``tests/stagger/run.sh``. ``noise_divider`` now takes the rising edge on which the SAFF decides: 104, 141 and
117 fs at tt, ss and ff (schematic). The divider at ss, 1.71 V and -40 °C counts up to 1.973 GHz and
miscounts from 1.991 GHz, 1.14 times the ss top (``runs/divider-limit.txt``); its output latch is not yet
mended (``divider_margin_cold``). The noise page and the model notes were run again after the tail filter.
