Design review
=============

The plan was reviewed before any circuit existed by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it and reported only faults they could show.
A second reading of the plan and the specification added cases S1 to S4. Each row gives the failing case,
its severity, the fix, and the test or run that covers it now. Where that run does not exist yet the row says
so, and the item is on the list of open items (``signoff/pending``).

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
     - Divider bench ``divider`` at tt, ss and ff (mc edge swept by -2 to +2 ns, 45 % and 55 % duty, DCO at
       1.94 GHz), rows ``divider_count_errors`` (0 at every corner) and ``divider_first_edge``, schematic. The
       planted fault ``divider_mc_midcount`` moves the mc capture into the count and is caught by the first-edge
       row at ss. The model's check that each tap uses each bit once is not built (``model``).
   * - R2
     - high
     - Loop models put the modulator terms at 2.7 to 5 ps at 0.8 MHz bandwidth, over the jitter budget.
     - Bandwidth aimed at 0.6 MHz and held by gain calibration.
     - Not run yet: needs the C++ model and the gain calibration (``model``, ``gain_calibration``,
       ``sscg:spec:jitter``).
   * - R3
     - high
     - At the fraction 2/3 with no spreading the modulator repeats 0,1,1 and the detector gain jumps.
     - Seeded LSB dither on the modulator input and background gain calibration.
     - The dither is in the logic, and its unit test checks the modulator mean at 2/3. A one-LSB dither on a
       24-bit input does not break the 0,1,1 pattern within a run, and larger dithers tried in the behavioural
       loop did not make it quieter (failure note on the larger dither). The phase transfer at every corner
       needs the model (``model``, ``sscg:spec:peaking``).
   * - R4
     - high
     - The triangle reaches the DCO only through the integral path, so the loop slips or trips loss of lock.
     - Two-point feed scaled by the measured fine step, lock judged on the integral less the feed.
     - Not built (``triangle``, ``two_point_feed``, ``sscg:spec:triangle_error``).
   * - R5
     - high
     - A dropout inside a band-search gate makes the trial read fast at any code.
     - Void gates, reruns and cal_fail.
     - Not built (``band_search``, ``logic_bench``).
   * - R6
     - high
     - clk_mon does not run during reset, so its flops stay unknown; a dead DCO hangs the handshake.
     - Asynchronous assert and synchronised release of reset in every domain, a clk_mon-alive flag, timeouts.
     - The clk domain's reset release is synchronised and its unit test checks that no output is unknown after
       reset. The clk_mon domain and the stopped-DCO case are not built (``dropout_handling``, ``logic_bench``).
   * - R7
     - high
     - Lock and registers sat in the clk domain, which stops with the reference.
     - Lock outputs from clk_mon, registers on pclk.
     - Not built (``dropout_handling``, ``register_block``).
   * - R8
     - high
     - Relock budgeted inconsistently, and the first divider edge after release came 0.3 to 2.8 ns late.
     - One 64-cycle window, codes held in the tracking gear, release retimed to the reference edge with a
       preset reduced by the release latency.
     - Divider bench row ``divider_first_edge`` at tt, ss and ff: 0.55, 0.66 and 0.89 DCO periods (schematic).
       Model relock is not built (``sscg:spec:relock``).
   * - R9
     - medium
     - A common release of all taps leaves tap k offset by up to one DCO cycle.
     - realign[3:0] releases tap k k cycles after tap 0.
     - Logic unit test of the release order; the loop bench releases the taps this way at every corner. The
       model's sweep over the eight delay-line states is not built (``model``).
   * - R10
     - medium
     - With the MIM corner the band edges move enough to miss 1.64 GHz at the slow corner.
     - Coarse range set from the tank's worst capacitance shift, coverage taken at fine mid-code.
     - DCO tuning bench by hand at tt, ss and ff; the model bench rows are not built (``sscg:spec:range_low``,
       ``sscg:spec:range_high``, ``sscg:spec:band_overlap``).
   * - R11
     - medium
     - The planned transistor loop ran 30 to 60 minutes, over the sign-off limit.
     - Start in the tracking gear from preloaded codes, size the run from a timed ten-cycle run.
     - The first timed run of twelve reference cycles took 31 ms a time step, five to ten times the plan's
       estimate, so the run was cut to 80 cycles and the divider redrawn with 99 devices (failure note on the
       loop run time). The loop bench's ``minutes`` key is set from the timed runs in the README.
   * - S1
     - high
     - A reference dropout shorter than the eight-cycle detector leaves the taps split for good while lock
       stays high.
     - Any missed reference cycle counts as a dropout and realigns the taps.
     - Not built: the rule is written into the dropout detector's description (``dropout_handling``).
   * - S2
     - high
     - Taps released on reference edges start a fraction of a DCO cycle apart that depends on the start
       phase and the frequency error, and keep that offset.
     - Taps 1 to 3 are released on tap 0's output edge, a whole number of DCO cycles after tap 0.
     - Analog top (realign retiming flops) and the loop bench at every corner. The model's check over start
       phases and frequency errors is not built (``model``).
   * - S3
     - medium
     - Monitor gates aligned with a 2000-cycle triangle start at the same prescaler phase every period, so
       averaging cannot refine the spread depth.
     - A 2002-cycle triangle while depth is measured, averaged over 40 periods.
     - Not built: the rule is in the monitor's description (``monitor``).
   * - S4
     - high
     - Lock can rise from a stale clk-domain bit as the reference returns, before the taps are realigned.
     - clk_mon holds the dropout state until the clk domain acknowledges that its lock detector is cleared.
     - Not built: the rule is in the dropout detector's description (``dropout_handling``).
