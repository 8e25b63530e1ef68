# Loop logic

The logic is the module `sscg_digital` in rtl/, with three clock domains. clk is clk_logic, the inverted 60 MHz reference, so every loop update happens on the reference's falling edge, half a cycle after the four SAFFs have decided. It holds the loop core (`sscg_logic`), the calibration, the triangle and the gate control of the monitor. clk_mon is the prescaler output, 100 MHz at lock. It keeps running when the reference stops, so it holds the monitor counter, the dropout detector and the lock outputs. pclk is the host's register clock. A few flops also run on tap 0's divider output (tap0), to check for cycle slips and missed reference cycles.

Reset is asserted asynchronously in every domain and released through that domain's own two-flop synchroniser. A domain whose clock is still (clk_mon before the DCO starts, tap0 while its divider is held) therefore stays in reset with known outputs until its clock runs.

| Module | Domain | Contents |
|---|---|---|
| sscg_digital | all | top, the settings in force in clk, the clk-side crossings and the two-point feed |
| register_block | pclk | host registers, staged and accepted settings, range checks, status |
| handshake | two | held-data crossing with a timeout on the source side |
| bit_sync | any | two-flop synchroniser for one level |
| reset_sync | any | asynchronous assert, two-flop release |
| calibration | clk | band search, fine-step measurement, gain and feed scaling, reruns and cal_fail |
| serial_divide | clk | one quotient bit a cycle, for the scale factors and the triangle step |
| monitor_control | clk | monitor gate, aligned or not with the triangle, and the wait for its count |
| triangle | clk | down-spread triangle offset on the modulator fraction |
| sscg_logic | clk | loop core: tap sum, gear, preloads, filter, modulator and taps |
| swing_mean | clk | mean code over the first long phase swing of acquisition, or over a stretch that ends turning the tap sum the way it began, loaded into the integral |
| loop_filter | clk | PI filter, output IIR, two-point feed, clamp to fine[9:0], worked out for all five tap sums and picked by early[3:0] |
| sigma_delta | clk | third-order single-loop modulator with dither, and the threshold dither used with spreading off |
| tap_control | clk | modulator delay line, FIR mode, tap-by-tap realignment, the probe's bit exchange |
| lock_detector | clk | lock on phase and frequency, loss of lock, probe of a quiet tap |
| monitor_counter | clk_mon | counts clk_mon while the gate is open, flags a void gate |
| dropout_detector | clk_mon | quiet reference and missed cycles, held dropout, the quiet rule's freeze, lock outputs, heartbeat |
| tap_monitor | tap0 | missed-cycle toggle |
| slip_check | tap0, clk | tap 0's edges counted in each clk cycle, a slip when there are other than one |

## Ports of sscg_digital

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_logic, 60 MHz, the inverted reference |
| clk_mon | in | 1 | prescaler output, DCO / 16 |
| pclk | in | 1 | host register clock |
| rst_n | in | 1 | asynchronous reset of all domains |
| early | in | 4 | SAFF decisions, 1 = divider edge before the reference edge |
| tap0 | in | 1 | divider 0's retimed output, buffered in the analog top |
| addr | in | 6 | register address |
| wdata | in | 16 | write data, taken on a pclk edge with write high |
| write | in | 1 | write strobe |
| rdata | out | 16 | read data for addr, combinational |
| mc | out | 4 | modulus controls to the four dividers |
| realign | out | 4 | divider hold, released tap by tap |
| coarse | out | 6 | coarse code |
| fine | out | 10 | fine code |
| lock | out | 1 | lock, from clk_mon, and low whenever clk_mon is not alive |
| loss_of_lock | out | 1 | rises when lock falls, from a dropout, the core or a stopped clk_mon, and stays up until lock returns |
| cal_fail | out | 1 | calibration has given up, lock is never claimed |
| en | out | 1 | bias and DCO enable, from the MODE register |

The analog top brings tap0 out through a buffer of its own, so the route to the logic does not load divider 0 (analog top note).

## Clock-domain crossings

Every signal that leaves its domain is listed here with the way it crosses. A two-flop synchroniser (bit_sync) carries a level from a flop, and a handshake carries a held word with its own request and acknowledge toggles through bit_sync. Only the reset and the quiet-reference freeze are asserted asynchronously, and the last paragraph of this section says when the freeze is safe. The rows from en on are the ports to the analog top.

| Signal | From | To | Scheme |
|---|---|---|---|
| settings and commands (176 bits) | pclk | clk | handshake, 255 pclk cycles to time out |
| status (92 bits) | clk | pclk | handshake, sent again as soon as the last word has arrived |
| monitor count and void flag (19 bits) | clk_mon | clk | handshake, the wait timed out in monitor_control |
| lock, loss_of_lock, held dropout | clk_mon | pclk | bit_sync each |
| monitor gate | clk | clk_mon | bit_sync, both edges delayed alike |
| heartbeat (clk_mon / 8) | clk_mon | clk | bit_sync, then the alive flag |
| held dropout, as the loop's hold | clk_mon | clk | bit_sync (dropout_clk), holding the loop from the next clk edge |
| held dropout, for the acknowledge and the calibration | clk_mon | clk | the same bit_sync |
| lock output of clk_mon (mon_lock) | clk_mon | clk | bit_sync, read by the dead-DCO flag |
| quiet-reference freeze (stopped) | clk_mon | clk | asynchronous assert of the loop hold, two-flop release; safe only while clk is stopped (below) |
| acknowledge (dropout seen and core lock clear) | clk | clk_mon | bit_sync |
| core lock | clk | clk_mon | a flop in clk (the core's lock is an AND of three flops), then bit_sync |
| reference toggle (clk / 2) | clk | clk_mon, tap0 | bit_sync in each |
| tap 0 edge count, 4-bit Gray | tap0 | clk | two flops a bit |
| missed-cycle toggle | tap0 | clk_mon | bit_sync |
| rst_n | pin | clk, clk_mon, pclk, tap0 | asynchronous assert, released through each domain's reset_sync |
| lock and loss_of_lock pins | clk_mon and clk | pins | AND and OR of flops from both domains, sampled by logic only through the pclk bit_syncs |
| en | pclk | analog top | register flop, changed only by a host write |
| early[3:0] | SAFFs | clk | sampled on clk, half a reference cycle after the SAFFs decide |
| mc[3:0] | clk | dividers | each divider takes its bit on its own output edge, about half a cycle after clk at lock |
| realign[3:0] | clk | dividers | retimed by the analog top to the next reference edge (tap 0) and tap 0's second edge (taps 1 to 3) |
| coarse, fine | clk | DCO | register outputs, which change only on clk edges |

The reference toggle and the heartbeat are divided down so that a 100 MHz clock can see every change of a 60 MHz one. The held word of a handshake has been stable for at least two target cycles when the target copies it, so those paths can take a multicycle or false-path constraint in the flow. The lock pin is the AND of the clk_mon lock flop and the clk alive flag, and it only moves when one of them changes. clk, clk_mon, pclk and tap0 are asynchronous to each other.

The quiet-reference freeze is the only asynchronous hold of clk logic. It drives the reset of the loop core's freeze synchroniser, so that the first clk edges after a long dropout already find the filter held. That is safe only if clk is stopped when it rises and stays stopped until the hold has reached every flop it holds. The quiet rule fires after 8 clk_mon cycles without a reference toggle, 103 to 112 ns after the first missing edge in the logic bench, so after a long dropout clk has long stopped. A dropout of 4 to 6 cycles, though, can bring clk back within a few nanoseconds of the freeze, or before it (Logic bench, Results). The missed-cycle rule fires 71 to 79 ns after the first missing edge, when a short dropout has already ended and clk runs, so it only enters clk through dropout_clk and holds the loop from a clk edge (Design review, review of the corners work, E8). The release of the freeze and of the hold both pass two clk flops.

## Registers

A write lands in a staged copy that the loop never sees. Writing 1 to CONTROL bit 0 (apply) checks the staged copy. If every value is in range it becomes the accepted copy and goes to clk whole, with the command bits, through one handshake, so a value split over two words never reaches the loop half written. In clk the settings wait until the triangle is at its top (every cycle with spreading off), and then all of them take effect on the same edge. The triangle step is worked out from the new depth and rate while they wait. A change of FIR mode realigns the dividers, and a change of bypass or open loop restarts the calibration.

Out-of-range values are refused: the accepted copy stays as it was, STATUS bit 9 and a cause bit are set, and nothing is sent. The checks are a ratio of 0.2 to 0.8 of the modulator (0x333333 to 0xcccccc), and with spreading on a depth of at most 1.1 % of the output (19200), a spread bottom (ratio less depth) of at least 0.2 and a half period of at least 16 cycles, and a monitor gate of at least 64 cycles, a gain reference above zero and, in bypass, a span preload above zero. The depth limit is the room that the fine range has left below the band-search result. Of the 3 % below it, the count error, half a coarse step and the temperature drift take 1.87 %. An apply or command written while the last one is still in flight, or an apply while the last accepted copy still waits for the top, is refused with STATUS bit 13.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 | | write 1: check and apply the staged settings |
| | | 1 | | write 1: a monitor measurement with the gate and alignment in force |
| | | 2 | | write 1: run the calibration again |
| | | 3 | | write 1: clear the sticky status bits |
| | | 0 (read) | | settings handshake busy |
| 0x01 | MODE | 0 | 1 | spreading on |
| | | 1 | 1 | FIR mode (0 = every divider gets mc[0]) |
| | | 2 | 0 | bypass the calibration, start from the preloads |
| | | 3 | 0 | open loop, codes held at the preloads |
| | | 4 | 1 | start in the acquisition gear |
| | | 6:5 | 0 | monitor gate alignment: 0 at once, 1 triangle top, 2 triangle bottom |
| | | 8 | 1 | en output, takes effect at once |
| 0x02 | RATIO_LOW | 15:0 | 0xaaab | modulator fraction, 24 bits, low word |
| 0x03 | RATIO_HIGH | 7:0 | 0xaa | high byte (2/3 = 0xaaaaab) |
| 0x04 | SPREAD_DEPTH | 15:0 | 8738 | depth in 2^-16 of the fraction (8738 is -5000 ppm at 26.667) |
| 0x05 | SPREAD_HALF_PERIOD | 15:0 | 1000 | reference cycles from top to bottom (1000 is 30 kHz) |
| 0x06 | KP_TRACK | 9:0 | 82 | 1/16 LSB per unit of tap sum, at the gain reference span (82 is 480 kHz at 15 counts) |
| 0x07 | KI_TRACK | 9:0 | 76 | 1/4096 LSB per unit and cycle (76 is 1750 Hz at 15 counts) |
| 0x08 | KP_ACQUIRE | 9:0 | 112 | as KP_TRACK |
| 0x09 | KI_ACQUIRE | 9:0 | 1023 | as KI_TRACK |
| 0x0a | FILTER | 2:0 | 4 | IIR shift |
| | | 5:4 | 2 | threshold dither with spreading off: 0 none, 1, 2 or 3 for a window of T/12, T/6 or T/3 |
| | | 12:8 | 8 | modulator dither, +-2^-shift (8 to 25) |
| 0x0b | MONITOR_GATE | 15:0 | 2047 | gate length less one, reference cycles (63 to 65535) |
| 0x0c | COARSE_PRELOAD | 5:0 | 32 | coarse code in bypass and open loop |
| 0x0d | INTEGRAL_LOW | 15:0 | 0 | integral preload, 10.12 bits, low word |
| 0x0e | INTEGRAL_HIGH | 5:0 | 0x20 | high bits (512.0) |
| 0x0f | GAIN_REFERENCE | 7:0 | 15 | fine span in counts at which the gain registers hold |
| | | 15:8 | 15 | span used in bypass and open loop |
| 0x10 | STATUS | 0 | | lock |
| | | 1 | | loss of lock |
| | | 2 | | cal_fail |
| | | 3 | | dropout held in clk_mon |
| | | 4 | | calibration done, loop started |
| | | 5 | | acquisition gear |
| | | 6 | | accepted settings waiting for the triangle's top |
| | | 7 | | settings handshake busy |
| | | 8 | | loss of lock seen (sticky) |
| | | 9 | | apply refused (sticky) |
| | | 12:10 | | cause: other, spread, ratio (sticky) |
| | | 13 | | command refused while busy (sticky) |
| | | 14 | | settings handshake timed out (sticky) |
| | | 15 | | modulator overload seen since reset |
| 0x11 | CALIBRATION | 5:0 | | band-search result |
| | | 9:8 | | searches run again |
| | | 15:12 | | void gates |
| 0x12 | FINE_SPAN | 7:0 | | measured fine range in counts of a 150-cycle gate |
| 0x13 | GAIN_SCALE | 15:0 | | gain reference / span, 8 fraction bits |
| 0x14 | FEED_GAIN_LOW | 15:0 | | two-point feed scale in force, after the trim |
| 0x15 | FEED_GAIN_HIGH | 3:0 | | high bits |
| 0x16 | MONITOR_COUNT | 15:0 | | last host monitor count |
| 0x17 | MONITOR_STATUS | 1:0 | | count bits 17:16 |
| | | 4 | | void (a dropout overlapped the gate) |
| | | 5 | | timed out (clk_mon dead) |
| | | 6 | | toggles with every new result |
| 0x18 | FINE_CODE | 9:0 | | fine code in force |
| 0x19 | | | | reserved |
| 0x1a | | | | reserved |

A reserved address, and every address above 0x1a, reads 0 and ignores writes. 0x19 and 0x1a held the background gain calibration, which is not built (Background gain calibration).

Status from clk reaches pclk a few cycles late and stays at its last value while the reference is away. Lock, loss of lock and dropout come straight from clk_mon, so they can be read during a dropout.

## Cold lock

After reset the calibration waits for the clk_mon-alive flag, then searches the coarse code, measures the fine range, scales the gains and the feed, and starts the loop in the acquisition gear. The budget below is one cold start of the model at ss (parameter file from tests/cases with the start-up deck's 3.02 µs for the DCO after the bias, start phase 0, spreading on).

| Step | Cycles | µs |
|---|---|---|
| bias and DCO start-up, from reset release | 191 | 3.18 |
| clk_mon alive, settling of the first trial | 25 | 0.42 |
| six search trials: settle 16, gate start 2, gate 64, count back about 7 | 6 × 89 | 8.87 |
| fine range: fine at 0 and at 1023, 150-cycle gates | 2 × 163 | 5.42 |
| count back, gain, feed and start-code division, bow, release of the four taps | 36 | 0.60 |
| acquisition, the first swing's mean, tracking and the first passing lock window | 185 | 3.08 |
| total | | 21.57 |

The first five steps take 18.5 µs at ss (17.7 µs at tt and 17.0 µs at ff, where the DCO starts sooner), and they hardly depend on the DCO's frequency. The last step does, because it depends on how far the start code is from the code for the target. Over the DCO's place within a count (every DCO frequency moved by -5000 to +5000 ppm in 100 ppm steps, sixteen cold starts at each) it takes 3 to 6 µs, and the row `cold_lock_place` holds the worst of the 101 places to 25 µs. The search and the fine-range gates take 14.3 µs against 13.4 µs in the cold-lock budget of the architecture (Budgets), because each trial spends about 9 cycles on the gate's synchronisers and the handshake of its count.

The search is a successive approximation from the MSB with the fine code at 512. A trial keeps its bit when the 64-cycle count is not above the target, (26 + ratio) × 4, about 106.7. One count is 0.94 %, so the result lands within about one count of the target, and the fine range absorbs the rest. If every bit was kept, the count at code 63 is checked, and if every bit was cleared code 0 is measured. A count more than two counts beyond the target there means the target is out of reach, and cal_fail is set.

The two step gates give the fine range in counts (span, about 18 at 112 kHz a step). The straight line through the two counts gives the code (target − low) × 1023 / span. The tank's capacitance, not its frequency, falls linearly with the code, so the code for the target sits above that line, by 1.5 × span / low × x(1 − x) of the range at the line's fraction x, about 28 codes at mid-range. The calibration adds that bow, with low taken as 246 counts, in three cycles after the division. The start is then off by the counts' quantization alone. One count of a 150-cycle gate is about 57 codes, so the start can be that far from the final code, plus up to 6 % of the distance from fine 0 for the span's own count. The acquisition gear with swing_mean takes the loop from there (Tap sum and loop filter). The gains in force are the registers times gain reference / span, so a DCO with a small fine step gets proportionally larger gains, in steps well under 10 %. The feed scale is 613800 / span, in 2^-24 of the fraction offset per 1/64 LSB of feed.

The search runs again when the integral stays at an end for 1024 cycles or the loop stays unlocked for 2048 cycles. The second rule is needed because a loop far outside its range slips, its tap sum averages to zero, and its integral goes nowhere near an end. After the third search cal_fail is set. cal_fail is also set when clk_mon is not alive within 480 cycles (8 µs) of reset, about twice the slowest DCO start-up, when a count does not come back within 64 cycles of its gate (clk_mon stopped), when the fine range is under 4 counts, and after 15 void gates. A void gate (one that overlapped a dropout) starts the search again from its first trial. While cal_fail is up the loop is held (start low), so lock is never claimed. Writing CONTROL bit 2 starts again.

## Triangle and two-point feed

The triangle offset grows from 0 at the top by step every cycle for half_period cycles and falls back alike. The modulator gets ratio − offset. The step is (depth × 256 + half_period / 2) / half_period, 2237 for the defaults, so the bottom is 2 237 000 / 2^24 = 0.13334 below 2/3 and the period is 2000 cycles (tb_registers). The triangle runs only once the calibration has started the loop, and sits at its top otherwise.

The feed into the loop filter is −offset × feed gain / 2^24, in 1/64 LSB after the IIR. The feed gain starts from the calibration and is trimmed in the background. Over each period the tap sum is summed with the sign of the ramp (+ while the fraction rises). A feed that is too small leaves the DCO slow on the way up and fast on the way down, so the sum comes out positive. At each top with lock up, a sum above 64 raises the feed gain by 1/128 and one below −64 lowers it alike. In tb_digital a feed set 10 % low or high moved one step the right way within three periods, with lock held throughout. The trim is slow, 0.8 % a period, so a feed 10 % off takes about 13 periods (0.43 ms) to come back.

## Background gain calibration

Background gain calibration is not built. The gains are scaled once, after band search, by the fine range that the monitor measures (Cold lock), and then stay. The bang-bang detector's own gain still depends on how the phase error spreads around the taps' thresholds, and that changes with the corner, the stimulus and the cycle at which the loop started, so the one-time scaling does not by itself hold the bandwidth within ±10 % (Not built yet).

A first background calibration was built and taken out again, with its block, its two registers and its testbench (Design review, review of the corners work, E13). It summed the tap sum over blocks of 12 cycles, correlated successive block sums over 384 cycles and trimmed the tracking Kp and Ki together toward a fixed correlation target. With it on, the spreading-on bandwidth over the eight start cycles of the bandwidth row left the loop's 0.52 to 0.64 MHz window at the slow and fast corners (model, transfer on the digital top, trim settled over 20,000 cycles before each sweep).

| Corner | 5 ps, off | 5 ps, on | 20 ps, off | 20 ps, on |
|---|---|---|---|---|
| tt | 0.559 to 0.601 | 0.527 to 0.668 | 0.545 to 0.565 | 0.570 to 0.675 |
| ss | 0.515 to 0.582 | 0.410 to 0.549 | 0.530 to 0.561 | 0.469 to 0.576 |
| ff | 0.504 to 0.620 | 0.460 to 0.565 | 0.562 to 0.587 | 0.514 to 0.584 |

The block correlation at a given bandwidth differs between corners, and at one corner the trim settled at different values from different starts, because the modulator's pattern among the taps' thresholds sets most of it (failure notes on the gain calibration's tap correlation and on its band).

A scheme that can be measured, which is not built either, injects its own perturbation instead of reading the loop's pattern. A pseudo-random sequence of ±1 LSB is added to the fine code after the IIR, and the sign of the tap sum is correlated with it at lags of 1 and 2 cycles over 2^16 cycles (1.09 ms). The sequence is independent of the modulator, so the correlation measures the loop's response to a known disturbance rather than the modulator's pattern. A sign-sign update then moves the gain trim one step after every 2^16 cycles, by the sign of the correlation against its target. Before it goes in, it needs its measured bandwidth at every corner and at both stimulus amplitudes, with spreading on and off.

## Lock detector

Lock is judged on phase and frequency over the last 64 loop cycles, at the end of every 16-cycle part. All of these must hold:

| Rule | Parameter | Default |
|---|---|---|
| tap sum over the window, either way | BALANCE | 96 |
| longest run of one sign of the tap sum | LONGEST_RUN | 16 |
| every tap's decision has changed, or answered a probe, within the last | TOGGLE_SPAN | 512 cycles |
| integral's movement over the window | CODE_SPAN | 128 (2 LSB, in 1/64 LSB) |
| no slip of tap 0 against the reference | | |

Lock falls when the integral sits at an end, on a slip, or when the sum stays at +4 (or −4) for 32 cycles (ONE_SIDED). The window and thresholds are parameters of lock_detector for the model to size. The defaults were set on tb_lock's behavioural loop (tracking gains kp 56, ki 64, IIR shift 3) and on tb_digital. BALANCE leaves room for a feed 20 % off, which by hand arithmetic needs a mean tap sum of about one during the ramps, and CODE_SPAN for the integral's ramp in that case (about 1 LSB a window). In tb_mistrim, with the feed held 20 % low or high, lock came back 2.08 to 2.87 µs after dropouts that ended mid-ramp and then held over two periods. At the present reset values (kp 82, ki 76, IIR shift 4, dither shift 8) one of those relocks first took 3.14 µs, because the integral wound up while the loop slewed out the phase after the return and the loop rang. With the integral held during that slew (Dropout and relock) they take 1.29 to 2.09 µs (failure note on relock with the feed mistrimmed at the chosen gains). The thresholds have not been sized again at these gains. At kp 56 and ki 64 the integral can move at most 4 LSB in a window, so the code rule alone never catches a slip. The run-length rule catches slips at 20,000 ppm, where the phase turns through a reference cycle every 50 cycles and the sum stays one-sided for about 25 of them. Faster slips keep the sum balanced and its runs short, so only the slip check catches them. In tb_lock with the slip input tied low, a 100,000 ppm slip raised lock at cycle 65, and in the logic bench with the check removed lock rose at cycle 140 at ±50,000 and ±100,000 ppm.

The toggle rule catches a stuck tap, which the integrator otherwise balances with the other three. It counts over 512 cycles rather than the window because after a realignment one tap can sit on one side for several windows while the loop is locked (the release offsets of the taps differ from start to start). Its ages are kept through a hold and cleared when the loop is loaded from its preloads. The rule holds with spreading on and off alike.

A sound tap need not change by itself, though. The modulator walks each tap's edge through a range of about one DCO period, and at a fixed fraction such as 2/3 with spreading off the FIR and the T/2 stagger can put that whole range on one side of the reference, so in a true lock the tap never changes. Tap 2 changed twice in 1000 locked cycles at ss in the model, and the design review found sound taps that went 592 to 1,209 cycles without a change (Design review, review of the corners work, E7). Until the probe below, the rule was therefore held off while the fraction stood still, and with spreading off a stuck tap gave lock.

### Probe of a quiet tap

A tap whose decision has not changed for PROBE_AGE cycles is quiet, and the lock detector probes it: the tap's edge is moved by one DCO period toward the reference for a few counts, and a sound tap must answer with the other decision. A stuck tap never answers, and so never counts as changed. Quiet taps are probed one at a time, taken in turn after the tap probed last.

| Rule | Parameter | Default |
|---|---|---|
| a tap is quiet when its decision has not changed for | PROBE_AGE | 256 cycles (half of TOGGLE_SPAN) |
| the probed tap's position is watched for | PROBE_WATCH | 32 cycles |
| the flip then waits for the tap's front for at most | PROBE_WAIT | 64 cycles |
| front: within this of the furthest position seen while watching | CLOSE | 1/16 DCO period |
| after a flip, or a probe given up, the next probe starts no sooner than | PROBE_GAP | 16 cycles |

A move of one period crosses the reference surely only from the end of the tap's range nearest to it, because the range itself is about a period wide. So the lock detector follows the probed tap's lead, its position in DCO periods toward the other decision, from the tap's own modulator bits: each count adds b − f for a tap that is early (its edge must move later) and f − b for a tap that is late. It watches for 32 cycles and keeps the furthest lead, and then asks for the flip as soon as the lead is back within 1/16 period of it. tap_control flips the tap's bit if it is the one that moves the tap the right way, a 0 raised to 1 for an early tap (one DCO cycle more in that count) and a 1 lowered to 0 for a late tap. On the tap's next bit of the other value it flips that bit back. The tap therefore counts the same bits with two of them exchanged, and its edges are one period off from the flipped count up to the restoring one. At 2/3 that is one count for an early tap and up to four for a late one, and in general up to the modulator's longest run of equal bits, at most 10 (the longest runs were 10 zeros at a fraction of 0.2 and 9 ones at 0.8 over 100,000 cycles of sigma_delta under Icarus). The long-run count stays 26 + the modulator bit. Every tap still uses every modulator bit exactly once, and a probe only changes the order: two bits of one tap, at most 10 counts apart, are exchanged. Two flips are at least 48 cycles apart (PROBE_GAP, then PROBE_WATCH). The model's bit-use check and the logic bench's tap spacing accept exactly such an exchange, two changed bits of opposite value at most 16 counts apart with no other changed bit within 8 counts, and count it. Anything else is still a violation or a moved tap.

The answer comes two clk edges after the flip. The flipped mc is set on clk edge n, the divider captures it on its own output edge about half a cycle later, near the reference rising edge, and uses it for the count that ends at the next reference rising edge, where the SAFF decides. That decision is sampled on clk edge n + 2. The expected answer is the other decision (late for a tap that was early). While the tap is displaced, and on the edge after it is back, its decisions count as a change only if the decision on edge n + 2 is the expected answer. The loop is given the tap's decision from before the probe while it is displaced (loop_early), so the probe itself does not move the DCO. It can still reach the loop where the tap would have changed by itself while displaced, and through lock, which gates the feed trim's correlation. In the model the jitter at ss with spreading on and off was the same to the last digit with and without the probe, the bandwidth and peaking rows at tt, ss and ff were the same, and the largest change of any single sweep was 0.9 % (runs/model/probe.md).

With spreading on the taps are rarely quiet for long and few probes are made. In the logic bench's spreading-off lock in bypass, 17 of 18 probes were answered, among them all 17 made with lock up (tt). A probe made before the loop has settled may go unanswered and is simply made again later. The design review expected the probe to catch a tap released a period late as well. In the logic bench it does not: the loop balances such a tap like a sound one, which then changes by itself or answers its probes, and lock rose in five of the six cases (taps 1 to 3, spreading on and off). Only the tap spacing, which the bench measures and the logic does not, shows the fault. Without the probe, lock stayed low with tap 1 or tap 3 late and spreading on, which did not change by themselves, and rose with tap 1 late and spreading off (failure note on lock with a tap released a period late). Before the probe looked for the tap's front, a flip at the first suitable bit was answered in only 6 of 24 probes in lock, because it often moved the tap from the far end of its range to the near end, still on the same side (failure note on probes that moved a quiet tap within its own range).

| Case (tb_lock, 2/3 unless marked) | Lock |
|---|---|
| true lock, ±300 ppm and 0, start phase +150 and −250 ps | cycle 65 to 81, held to cycle 1000, no probe needed |
| dividers slipping at ±20,000 ppm and 100,000 ppm, 3000 cycles | never |
| one tap stuck early or late, each tap, fraction sweeping from 2/3 to 0.6 and back, 3000 cycles | never |
| one tap stuck early or late, each tap, fixed 2/3, 3000 cycles | never (47 to 52 probes in each run) |
| fraction sweeping, no tap stuck | cycle 65 |
| sum held at +4 or −4 after lock | falls on the 32nd cycle |
| integral saturated | never |

### Slip check

slip_check counts tap 0's edges in tap0 with a 4-bit counter and passes the count into clk as Gray code, two flops a bit. Only one bit changes at an edge, so a sample taken during a change still reads one of the two counts around it. Every clk cycle the check takes the difference from the count of the cycle before, which is the number of tap 0 edges in one reference cycle, two cycles back. Once the divider runs it must be exactly one. A slipping divider gives a cycle with none or two, and a divider that miscounts gives several. The check is armed by the first edge after realign[0] falls and disarmed while realign[0] is high, so a held divider and the cycles before its first edge are no slip. At lock tap 0's edges fall near the reference rising edge, half a cycle from clk's, so the sampling is clear of them. Reset releases the tap0 side after two tap 0 edges, and those edges are not counted.

The check used to sample one toggle of tap 0 in clk and ask that it change every cycle. That sees zero or two edges in a cycle but reads three as one, so a divider counting about a third of its modulus would never be flagged. A 16-step count reads 0 to 15 edges as they are. No divider gives 16 in one reference cycle, because the DCO gives about 27 cycles there and the divider's first stage divides by at least 2. The same module serves sscg_digital and the d_cosim wrapper.

## Monitor

A host measurement (CONTROL bit 1) opens the gate for MONITOR_GATE + 1 reference cycles, at once or at the next top or bottom of the triangle (at once while the triangle is still). clk_mon counts its own cycles while its synchronised copy of the gate is high, so the count is DCO / 16 over the gate within one count. A gate that overlapped a held or detected dropout is void. The count and the flags land in MONITOR_COUNT and MONITOR_STATUS, and bit 6 toggles with each result. Gates at the top and the bottom of the triangle, repeated over several periods, give the spread depth and the modulation rate. The calibration has the monitor first until the loop has started.

| Gate (tb_monitor) | clk_mon | Count | Expected |
|---|---|---|---|
| 64 | 9.2 ns | 116 | 116 |
| 64 | 10.0 ns | 107 | 107 |
| 65536 | 9.2 ns | 118720 | 118720 |
| 65536 | 10.0 ns | 109222 | 109222 |

## Dropout and relock

clk_mon sees the reference through a toggle that changes on every clk edge. A dropout is no change for 8 clk_mon cycles at any time, or, while lock is up, a missed reference cycle. The missed-cycle rule runs on tap0: it samples the reference toggle on every divider edge and flags two edges with no reference edge between them. It is armed only while lock is up, because during acquisition the same pattern is an ordinary slip.

The dropout is held in clk_mon. In the same cycle lock falls and loss of lock rises. How the loop is held depends on the rule that caught the dropout. The quiet-reference rule fires while clk is stopped, so it also raises stopped, which asserts the loop's hold asynchronously (freeze in sscg_logic). The first returning clk edges then find the filter frozen, the realign bits high and the lock detector cleared. The missed-cycle rule fires 71 to 79 ns after the first missing edge, when a short dropout has already ended and clk runs again. An asynchronous hold at that moment could reach some flops on one edge and others on the next, and tear the 10-bit fine code, so the held dropout enters clk through a two-flop synchroniser (dropout_clk) and holds the loop from a clk edge (hold in sscg_logic). The returning edges before that edge still feed the filter. Codes and gear are kept under either hold. Once the reference is back, clk sees the held dropout, its lock is already clear, and it raises its acknowledge. clk_mon releases the dropout when it has seen the acknowledge low and then high with the reference toggling again. The freeze and the hold then lift two clk cycles later, the taps are released one a cycle and the loop resumes in the gear it was in.

The codes still hold the frequency the loop had, so after the return the loop only has to slew out the phase error that the realignment leaves, up to about a DCO period. While it does, the tap sum keeps one sign for tens of cycles. The integral path is therefore held (Ki taken as 0) from the freeze or the hold until the tap sum first changes sign, or for at most 255 running cycles, so that it does not wind up during the slew and overshoot afterwards. A cold start and a realignment on new settings are not affected.

| Step after the reference returns (tb_digital, 10 µs dropout) | clk edge | ns |
|---|---|---|
| first edge: frozen, realign high | 1 | 16 |
| held dropout seen in clk, the hold up | 2 | 33 |
| acknowledge raised | 3 | 50 |
| dropout released in clk_mon | | 72 |
| freeze and hold lifted | 6 | 100 |
| realign[0] to realign[3] released | 7 to 10 | 116 to 166 |
| first filter update | 11 | 183 |
| lock, after settling and a passing window | 157 | 2630 |

Two runs of tb_digital with the dropout at different points of the triangle gave relock times of 1.27 and 2.61 µs, and the present one gives 2.63 µs, one clk cycle later because the core's lock now leaves clk from a flop. The settling after the release is most of it, because the first divider edges land anywhere within one DCO cycle of the reference.

In tb_digital lock fell 76 to 80 ns after the reference stopped, the fine code and gear were unchanged when the loop resumed, and the status read during the dropout showed it.

If the DCO itself stops, clk_mon stops with it and cannot lower its own lock flop. clk then sees no heartbeat for 12 cycles, its alive flag falls, and with it the lock output, while loss of lock rises. In tb_digital this took 230 ns. The dead-DCO flag in clk reads the clk_mon lock flop through its own synchroniser, which has settled long before the alive flag falls.

## Loop core: sscg_logic

sscg_logic is the clk-domain loop and keeps its original ports, with freeze, hold, slip and running added. The transistor loop deck uses it directly through the d_cosim wrapper (below).

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_logic, 60 MHz |
| rst_n | in | 1 | asynchronous reset, released through reset_sync |
| early | in | 4 | SAFF decisions, 1 = divider edge before the reference edge (DCO fast) |
| start | in | 1 | low holds the loop idle, taking the preloads and holding realign high |
| realign_request | in | 1 | high holds the loop and all realign bits, codes and gear kept |
| freeze | in | 1 | as hold, but asserted without a clock edge and released after two. It must rise only while clk is stopped |
| hold | in | 1 | high holds the loop and all realign bits from the next edge, codes and gear kept, lock low at once, integral held after it until the tap sum turns |
| slip | in | 1 | a cycle in which tap 0 did not advance exactly once |
| fir_mode | in | 1 | 1 = tap k gets y delayed k + 1 cycles, 0 = every tap gets mc[0] |
| fraction | in | 24 | modulator input, 2/3 = 24'hAAAAAB |
| dither_shift | in | 5 | modulator dither, ±2^-shift |
| feed | in | 16 | two-point feed, 1/64 LSB, added after the IIR |
| coarse_preload | in | 6 | coarse code, passed to coarse[5:0] |
| integral_preload | in | 22 | integral code, 10 integer and 12 fraction bits |
| gear_preload | in | 1 | 1 = start in the acquisition gear |
| kp_track, kp_acquire | in | 10 | proportional gain, 1/16 LSB per unit of tap sum |
| ki_track, ki_acquire | in | 10 | integral gain, 1/4096 LSB per unit of tap sum and cycle |
| iir_shift | in | 3 | output IIR pole at 1 - 2^-shift, 0 bypasses it |
| mc | out | 4 | modulus controls to the four dividers |
| realign | out | 4 | divider hold, released tap by tap |
| coarse | out | 6 | coarse code |
| fine | out | 10 | fine code, 0 to 1023 |
| lock | out | 1 | lock flag, low at once with freeze or hold |
| acquire | out | 1 | 1 while in the acquisition gear |
| running | out | 1 | the filter updates in this cycle |
| tap_sum | out | 4 | signed tap sum, for observation |
| integral_code | out | 10 | integer part of the integral, for observation |
| modulator_overload | out | 1 | a modulator integrator hit its limit |

The preloads are taken in the first cycle after reset and in every cycle while start is low. In reset and in that first cycle, coarse[5:0] and fine[9:0] show the preloaded codes directly, so the DCO's banks settle on them before any tap is released. The coarse bank's side nodes settle through 300 kohm resistors and need a few hundred nanoseconds, which the first transistor loop showed as a slow frequency drift after the codes changed at release. In sscg_digital start is low during the calibration, which drives the preloads with its trial codes.

### Tap sum and loop filter

Each tap adds +1 when late and -1 when early, so the sum runs from -4 to +4 and a positive sum raises the fine code. The filter works in fixed point:

- integral (1/4096 LSB): `I += ki * sum`, clamped to 0 to 1023.9998
- control: `u = I + 256 * kp * sum` (kp counts sixteenths of an LSB)
- output IIR (2^-20 LSB): `v += (256 * u - v) >>> iir_shift`
- fine = round((v + 2^14 * feed) / 2^20), clamped to 0 to 1023

A ki of 1 moves the integral by 1/1024 LSB a cycle at a full sum, so Ki well below one LSB a cycle is available, and both gains have steps far finer than the ±10 % of the calibration. The filter holds its state while the taps are held and until two cycles after realign[3] falls (see below).

The decisions are ready at the reference's rising edge, half a reference cycle (8.33 ns) before the clk edge that takes the update, and the arithmetic above takes far longer than that. The filter therefore works out the next integral, IIR state and fine code for each of the five tap sums that can occur (−4, −2, 0, 2 and 4, because four ±1 decisions always give an even sum) from its registers and settings alone, during the whole cycle before. The four early bits are decoded into a one-hot choice of one of the five, and only that choice depends on them. The gains in force come from the acquire and pulling flops and the registered gains, so they are ready with the rest. The fine code still changes on the clk edge after the decisions, and every value is exactly that of the filter written as the equations above. tb_loop_filter keeps that former filter as a reference (tests/rtl/loop_filter_reference.sv) and runs both side by side over 60,000 cycles of random decisions, gains, IIR shifts, feeds, loads and resets, with the integral and the fine code often at their ends. They agree on every cycle, and a rounding constant off by one or a clamp value off by one makes them differ. The model prints the same figures, to the last digit, with either filter: the replay of the typical transistor run (12 of 79 fine codes matched with this tree's model at tt), the step and bits scenarios at tt, ss and ff, and the transfer and relock scenarios at ss (schematic parameter files). Timing is under Lint and synthesis.

| Setting | Default | Value |
|---|---|---|
| kp_track | 56 | 3.5 LSB per unit of tap sum |
| ki_track | 64 | 1/64 LSB per unit and cycle |
| kp_acquire | 112 | 7 LSB |
| ki_acquire | 256 | 1/16 LSB (the digital top's reset value is 1023) |
| iir_shift | 3 | pole at 7/8, about 1.3 MHz |

The acquisition gear takes a larger kp and a much larger ki (the digital top's reset values are 112 and 1023, against 86 and 76 for tracking), so that the integral slews across a start error of a count in about a hundred cycles. It ends in one of two ways. The first long swing of the phase sets the integral directly (swing_mean, below), or the tap sum reverses eight times, each within 16 cycles of the previous one, which happens when the loop starts close enough for the phase to cross zero regularly. A realignment request or a dropout resumes in the gear the loop was in.

swing_mean measures the frequency error without a counter. While the DCO is off frequency the tap sum keeps one sign, the phase runs away from the reference and is pulled back, and over a stretch that ends where it began the mean of the filter's output (before the feed) is the code at which the DCO runs at the target. The module adds the IIR output every cycle of acquisition. If the first reversal of the sum comes at least 128 cycles after the release, it divides the sum by the count (27 cycles, serial_divide) and loads the quotient into the integral and the IIR, which ends acquisition. If the first swing is shorter, the count starts again at its reversal and runs through any number of reversals to the first one, at least 48 cycles on, that turns the sum the same way. Such a stretch begins and ends on the same side of the dead zone that the T/2 stagger of taps 1 and 3 leaves in the tap sum, so the zone's width cancels. This is the case when the loop starts close, where the sum flips every few cycles. The first swing from the release needs the longer count because the release leaves the phase up to about a nanosecond from where the sum reverses, and its mean is off by that phase over the swing: 14 codes for a swing of 68 cycles, which the tracking gains took 400 cycles to remove, and under 8 codes from 128 cycles on.

#### How the tracking gains were chosen

A fine step held for one reference cycle moves the divider phase by 94 kHz / 1.6 GHz × 16.67 ns = 0.98 ps. Each cycle the reference edge falls between two DCO edges, and every tap lands on one of the two, so a tap says early or late depending on which edge its count reached. At 2/3 the reference's position between DCO edges turns by two thirds of a DCO cycle every cycle, and the modulator runs in a near 0, 1, 1 pattern, so over three cycles each tap compares the DCO phase against three thresholds a third of a DCO cycle (208 ps) apart. The four taps start on different edges of tap 0 after a release (see below), which staggers their thresholds, so the detector averaged over three cycles is a staircase of about twelve steps across one DCO cycle (we see the tap average move in steps of about 52 ps). Its mean slope is that of four taps over one DCO cycle, 8 / 625 ps = 0.0128 per ps, but there is no gain between two steps.

Two things follow. For errors of several steps the detector is linear with that slope, and the loop gain per cycle is G = 0.0128 × 0.98 × Kp, or 0.044 at Kp = 3.5 LSB, about 0.4 MHz. For errors inside one step the detector is a plain bang-bang one, its gain is higher and the loop is faster. Near lock the DCO phase also drifts between neighbouring steps at a rate set by Kp and the pattern, which is the ±25 ps wander that we saw with the first gains. Over the 533 ns window of the frequency check that wander is worth up to 94 ppm, whatever Kp is, so the gains cannot remove it. What they can do is keep the integral from pushing the phase across several steps in a slow limit cycle. The integral zero sits at Ki / (256 Kp) = 0.0045 a cycle (43 kHz), fourteen times below the bandwidth, and the IIR pole at 7/8 cuts the 20 MHz ripple that the pattern puts on the proportional path. A Ki of 80 and above lets the integral wander more than the lock window allows, and a Kp well below 3 LSB leaves the proportional path too little room to hold a 300 ppm offset while the integral is still moving.

We measured the bandwidth from the step response, averaged over 96 runs (48 DCO start phases, both signs) of the event model of the loop below, so that the staircase averages out. The DCO phase follows the reference step, and the time τ to 63 % of the step gives f = 1/(2π τ). The result depends on the step size, as it must for a bang-bang loop:

| Step | τ (cycles) | 10 to 90 % (cycles) | Bandwidth | Overshoot |
|---|---|---|---|---|
| 20 ps | 8 | 8 | 1.2 MHz | 38 % |
| 60 ps | 16 | 16 | 0.6 MHz | 11 % |
| 250 ps | 30 | 39 | 0.3 MHz (slew) | 5 % |

The 250 ps step is slewed, since its mean tap sum is only about 2 and the phase recovers by about 7 ps a cycle. For errors of 20 to 60 ps the loop sits between 0.6 and 1.2 MHz, inside 0.5 to 2 MHz. The 38 % overshoot at 20 ps means peaking near or above 3 dB at small amplitude, which the model's transfer measurement must check.

Kp and Ki must scale inversely with the DCO's measured fine step. The sweep was done at 94 kHz. With the same codes, a 70 kHz DCO behaves like Kp = 2.6 LSB here and misses 50 ppm in 14 of 72 runs (worst 143 ppm), so for a 70 kHz step kp = 76 and ki = 80 are needed. The calibration now does this scaling from the measured fine range. A DCO faster than assumed is less critical (at 120 kHz the worst run gives 64 ppm).

### Modulator

The modulator is a third-order single-loop structure with three delaying integrators, a 1-bit quantizer and three feedback loops. In units of the input fraction u (0 to 1) and the output bit y:

```
x1[n+1] = x1[n] + u + d[n] - a0 * y[n]
x2[n+1] = x2[n] + x1[n] + a1 * (1/2 - y[n])
x3[n+1] = x3[n] + x2[n] / b1 + a2 * (1/2 - y[n])
y[n+1]  = (x3[n+1] >= 0)
```

with a0, a1, a2 = 1, 4, 4 and b1 = 4 (a two-bit arithmetic shift). The feedback to the inner stages is centred on 1/2, which keeps them near zero at any input. In the linear model the noise transfer function is (z - 1)^3 / ((z - 1)^3 + k(4(z - 1)^2 + (z - 1) + 1/4)), where k is the quantizer's effective gain. Because x1 integrates u - y exactly, mean(y) equals the input up to the change of x1 over the run. The dither d is ±2^-25 (half an input LSB) from a 23-bit LFSR (x^23 + x^18 + 1, seed 5A3C96), so its mean is exactly zero. Such a dither cannot break the 0, 1, 1 pattern at 2/3 within a run, and we kept it. Larger dithers (a ±2^-9 to ±2^-5 input dither, a first-differenced input dither so that its sum stays bounded, and a differenced dither of ±1/32 to ±2 at the quantizer input) all made the tap decisions less pattern-bound but did not make the loop quieter, because their noise reaches the detector below the bandwidth while the pattern's ripple sits at 20 MHz. None lowered the rms of the 32-cycle frequency in the event model by more than a tenth, and the larger ones raised it severalfold.

The reset value of the dither shift is now 8 (±2^-8), the loop setting chosen in the model, where the dither takes the spreading-off peaking from 4.2 to 1.4 dB (Loop model, Loop settings).

With spreading off the modulator also gets a threshold dither. Each cycle a fresh level L from −7 to 7 in odd steps is drawn from a second LFSR of the same polynomial (seed 03C5A1, four bits a cycle), and x1 gets the first difference of L × W/16, where W is the window set in FILTER bits 5:4 (T/12, T/6 or T/3 in DCO periods). The sum of those steps is exactly L × W/16, so the dividers' phase moves by that much and no more, the output's mean frequency is untouched, and every tap's threshold is spread evenly over W. The default window is T/6, one step of the lattice on which the four taps' thresholds sit at 2/3 with the T/2 stagger. Averaged over the level, the staircase of the mean tap sum against the DCO's phase error then becomes a ramp with a single zero crossing. That did not by itself remove the spreading-off bandwidth's dependence on the start cycle, which came from the modulator running with the old reset dither of 2^-25 until the settings applied (failure note on the modulator's state at the start), and once the integral was held after a dropout it no longer made a difference to relock that the model could show. No row depends on it now. With spreading on the moving fraction already spreads the thresholds, so the threshold dither is off there and the jitter row is untouched. The step constants are 2^25/192, /96 and /48 rounded to whole numbers, and the step is never shifted, so no rounding builds up. The largest window moves the modulator input by up to ±0.29 for one cycle, and tb_sigma_delta checks at 0.2 and 0.8 that nothing overloads and the bit stream matches the equations with the threshold dither in d[n].

We arrived at this placement by simulating the candidates with the same four numbers. With b1 as a divider between the second and third integrator the structure is stable from 0.15 to 0.85 and diverges at 0.10 and 0.90. With b1 between the first and second integrator it diverges everywhere, and with b1 on both inner stages it stays stable down to 0.05, which would make the range test meaningless.

Integrators carry 25 fraction bits and saturate, which sets modulator_overload.

| Input | Worst x1 | Worst x2 | Worst x3 | Mean error over 100 000 cycles |
|---|---|---|---|---|
| 0.2000 | 2.40 | 8.00 | 3.11 | 9.9e-6 |
| 0.5333 | 1.01 | 3.72 | 2.36 | -4.2e-8 |
| 0.6667 | 1.46 | 5.72 | 2.73 | -5.5e-9 |
| 0.8000 | 2.20 | 7.50 | 3.12 | -1.2e-8 |

The integrator ranges are ±16, ±64 and ±32, so x2 has eight times its worst swing in hand. At 0.05 and 0.95 the integrators run into their limits within a few hundred cycles. The figures come from the logic testbench (Icarus), which also checks the bit stream against the equations above.

### Delay line and realignment

The modulator bit y is registered, and mc[0] is y delayed by one more cycle, mc[k] by k + 1. With the FIR mode off every divider gets mc[0].

realign[3:0] is high in reset, while start is low and while realign_request, freeze or hold is high. On release realign[0] falls on one clk edge and realign[k] k edges later. The analog top retimes tap 0's release to the next reference rising edge. A later tap's hold is armed on tap 0's next output edge and the tap starts on the tap 0 edge after that, so that the release path is the divider's clock to output and one gate at every corner (Design review, review of the corners work, E10). Tap k's first edge therefore comes three cycles after realign[k] falls, and the sum is whole three edges after realign[3] falls. The loop filter takes its first update on that edge, and the lock detector is cleared until then. The release correction of tap k is taken one edge after realign[k] falls, from the bits that tap 0 counts between its start and tap k's.

| Edge after the first release | realign | loop filter |
|---|---|---|
| 0 | 1110 | held |
| 1 | 1100 | held |
| 2 | 1000 | held |
| 3 | 0000 | held |
| 4 | 0000 | held |
| 5 | 0000 | held |
| 6 | 0000 | first update |

## Logic bench

The logic bench (`scripts/logic-bench`, bench `logic`) closes the logic's loops around the model rather than around a SystemVerilog plant. The program `sscg_logic_bench` (src/model/logic_bench*.cpp) runs the Verilated `sscg_digital` with the model's own DCO tuning and phase (`DcoTuning`, `DcoPhase`), its 26/27 dividers with mc capture and realign retiming (`Divider`) and its SAFF decision, on the parameter files of the three corners (tests/cases/model/{tt,ss,ff}_schematic.params). clk is the inverted reference, clk_mon is every 16th DCO edge, tap0 is divider 0's output and the host writes on a 20 ns pclk. The settings are the ones the model bench runs, written as a host would write them: Kp 480 kHz and Ki 1750 Hz per unit of tap sum at the gain reference span, IIR shift 4, dither 2^-8, taps 1 and 3 on the falling DCO edge. The plant has three faults of its own to inject: a DCO frequency offset (dividers that slip, or a band target out of reach), a stopped DCO and a SAFF stuck at one level. Device noise is off.

The script Verilates rtl/*.sv of the tree it runs in, with one job, into the run folder, so a fault patched into rtl/ by signoff reaches the bench. It then runs the tests of the bench's own measurements, the cases, and the Icarus reset test tests/rtl/tb_reset.sv, and prints `failures = N` (failed checks of the cases and of the reset test) and `reset_unknown_outputs = N`. A build that fails, a crash, a measurement test that fails or a missing count ends the script with a non-zero status. A whole run takes 100 to 115 CPU-seconds (98 and 113 s in two runs of `signoff sim signoff/sscg.toml logic`), nearly all of it the two Verilator builds and the compile. The cases take about 7 s. The SystemVerilog-plant benches stay unit tests in tests/rtl/run.sh, because their 3 minutes would not fit the bench's budget.

### Cases and their rules

Every check prints `FAIL case: what` when it fails. A check that fails on the product and is kept as a known fault is listed in the program by case and check, and then prints `MISS case: what` and is not counted. Nine are listed at present: four asynchronous freezes that rose with clk running (Results), and the lock checks of the five cases with a tap released a period late. Random phases come from fixed seeds. Times are taken from the ideal reference edge, and a lock time is the rise after which lock stays high to the end of the run.

| Case | Run | Checks |
|---|---|---|
| cold, each corner, spreading on and off | reset released at 0, DCO running after the bias and DCO start-up, 6000 cycles | no cal_fail; lock by 25 µs; tap spacing over the last 200 cycles; mean frequency over the last 2000 cycles within 100 ppm of the ratio in force |
| out_of_reach_high, _low | DCO tuned 20 % high or 15 % low, so no band reaches 26.2 to 26.8 × 60 MHz | cal_fail set; lock never rises; STATUS bit 2 |
| dco_stop_trial3 | the DCO stops 0.3 µs into the third search gate | cal_fail set; lock never rises; STATUS bit 2 |
| dropout, 1 to 6 missing edges and 10 µs, two seeds each, and 10 µs with spreading off, two seeds | after cold lock with spreading on (or off), at a random cycle from 2500 to 4499 and a random point of the cycle | lock up before; lock falls and loss of lock rises within 0.2 µs of the first missing edge; relock within 3 µs of the return; coarse code and band held; no cal_fail; tap spacing before and 200 cycles after the return. Held codes: fine, coarse, the integral and mc unchanged at every evaluation of the logic while clk is stopped; the asynchronous freeze risen only with a clk edge overdue by more than a quarter cycle and the next one at least 4 ns away; fine, coarse and the integral unchanged from the third clk edge after the dropout is held in clk_mon until clk_mon releases it. With 10 µs also the fine code held to the first returning edge, and a STATUS read 5 µs in showing lock 0, loss of lock 1 and the held dropout |
| dropout_in_trial, trials 1 to 6 | a 10 µs dropout from a random cycle inside that trial's gate | a void gate counted (CALIBRATION 15:12); no cal_fail; lock within 25 µs of the return; mean frequency at the end as in cold |
| dropout_in_monitor_gate | spreading off; a 2048-cycle host gate with a 10 µs dropout inside, then a clean gate | the first result void; the second not void or timed out, 2048 cycles long, and within 0.05 % of the DCO edges over it / 16 |
| spread_ten_periods | from the first top with lock up, ten periods with SPREAD_DEPTH written at every bottom (7864 and 8738 in turn) and applied | lock and loss of lock steady throughout; no sticky loss, refusal or timeout in STATUS; each period's bottom within 1000 of 256 × the depth written at the bottom before it; no step of the fraction larger than the triangle's |
| bypass_lock, bypass_lock_spread_off | bypass from the codes nearest 1.6 GHz, tracking gear, spreading on or off, 4000 cycles | lock rises by 25 µs and holds (so the cases below are not empty); every probe made with lock up is answered |
| slip_fast, slip_slow | as bypass_lock with the DCO 20 000 ppm fast or slow | tap 0 slips in at least 20 cycles; lock never high within 5 to 64 cycles after a slip |
| slip_fast_50000, slip_slow_50000, slip_fast_100000, slip_slow_100000 | as slip_fast and slip_slow at 50 000 and 100 000 ppm, where the tap sum changes sign every 10 or 5 cycles and only the slip check sees the slips | as slip_fast |
| stuck_tap_K, _K_late, _K_spread_off, _K_late_spread_off, each tap K of 0 to 3 | as bypass_lock with that tap's SAFF stuck early (or late) from reset, spreading on (or off), 6000 cycles | lock never rises |
| late_tap_K, _K_spread_off, each tap K of 1 to 3 | as bypass_lock with every release of that tap one DCO cycle late, spreading on (or off), 6000 cycles | the tap one whole cycle further from tap 0 than the FIR wants (so the fault is in place); lock never rises (listed miss in five of the six cases) |
| torn_write | spreading off; RATIO_LOW at cycle 2500, RATIO_HIGH at 3000, apply at 3100 | the ratio in force is only ever the old or the new one, changes once, after the apply |
| refused_values | eight bad settings in turn, each applied, read and restored: ratio 0x333332 and 0xcccccd, depth 19201, half period 15, a spread bottom under 0.2, gate 62, gain reference 0, bypass with span preload 0 | refused (STATUS bit 9) with its cause bit, nothing waiting or busy; lock held through all of them; a valid apply afterwards accepted |
| fir_mode_change | FIR mode off at cycle 2500, on again 1500 cycles after the release | each change realigns all four dividers; tap spacing with FIR off and on; lock within 25 µs of the second release |

Tap spacing is measured on the DCO edges that the dividers counted. For tap k at cycle n, w = P_k − stagger_k − P_0 + the sum of the last k bits tap 0 counted (none with FIR mode off). The bits cancel, so w stays a whole number of DCO cycles set at the release, and the release that the FIR wants gives round(k × fraction): 1, 1 and 2 for taps 1 to 3 anywhere from 0.533 to 0.667, and 0 with FIR mode off. A tap that is one DCO cycle off, or whose w moves, fails. A probe's exchange of two bits moves w by one between the two counts, and is taken out as described under Probe of a quiet tap. The probes are counted from the lock detector's answer_due and the tap's decision on the next edge.

The bench's measurements (tap spacing, lock and loss-of-lock timing, slipped cycles and mean frequency) have tests of their own in tests/model/test_logic_bench.cpp, with known answers, a swapped sign or edge and garbled records, and the script runs them before the cases.

### Results

Model, sscg_digital as in the sign-off runs on 2408e50 and 17d00c0 (the logic bench of those runs, which gave the same figures), noiseless, parameter files of the three corners (schematic block runs).

| Case | Figure |
|---|---|
| cold lock, tt, spreading on and off | 20.49 and 18.35 µs, band 34, frequency error 1.44 and 0.51 ppm |
| cold lock, ss | 17.36 and 18.42 µs, band 50 |
| cold lock, ff | 19.42 and 19.42 µs, band 18 |
| tap spacing, every cold run and every dropout | 1, 1, 2 cycles |
| out of reach, 20 % high and 15 % low | cal_fail at 10.7 and 9.4 µs, lock never |
| DCO stopped in trial 3 | cal_fail 1.9 µs after the stop |
| dropouts of 1 to 6 edges, tt | lock falls 71 to 79 ns after the first missing edge, relock 1.28 to 1.59 µs |
| 10 µs dropouts, tt | lock falls 72 and 79 ns, relock 1.29 µs, STATUS 0x11a during the dropout, and with spreading off 78 and 76 ns, relock 1.29 and 1.56 µs |
| held codes, every dropout | none moved with clk stopped or while the dropout was held |
| asynchronous freeze, dropouts of 1 to 3 edges | never raised (the missed-cycle rule holds through dropout_clk) |
| asynchronous freeze, dropouts of 4 to 6 edges and 10 µs | raised 103 to 112 ns after the first missing edge; with clk running in four cases, kept as listed misses: 4 edges seed 2 (10.7 ns after a returning edge), 5 edges seeds 1 and 2 (1.9 and 0.7 ns before the returning edge), 6 edges seed 1 (2.5 ns before it) |
| dropout in each search trial | one void gate each, lock 17.6 to 21.6 µs after the return |
| dropout in a monitor gate | void; clean gate 3413 against 3413.34 |
| ten periods with writes at the bottom | lock held, worst bottom 184 below 256 × depth, largest step 2237 |
| bypass lock, spreading on and off | lock at 2.35 µs in both, and with spreading off 17 of 18 probes answered, among them all 17 made with lock up |
| a tap released a period late | lock rises with tap 1, 2 or 3 late and spreading on, and with tap 2 or 3 late and spreading off (five listed misses); with tap 1 late and spreading off it never rises |
| slips at ±20 000 ppm, stuck taps | 77 and 83 slipped cycles with lock never up; lock never up with any tap stuck early or late, spreading on or off, the stuck tap answering none of its 46 to 91 probes |
| slips at +50 000, −50 000, +100 000 and −100 000 ppm | 194, 196, 389 and 391 slipped cycles in 4000, lock never up |
| torn write, refused values, FIR mode | changed once at cycle 3132; all eight refused with their causes; realign 496 cycles after the apply (the wait for the top), lock 1.1 µs after |

The planted fault of the configuration (lock_any_tap_toggles, which asks that any tap changed or answered instead of every tap) makes the sixteen stuck-tap cases and late_tap_1_spread_off fail: `failures = 17` (runs/model/probe/logic-bench-lock-any-tap-toggles.txt). The eight spreading-off stuck-tap cases also fail on the logic from before the probe, when the toggle rule was off at a fixed fraction, and so does late_tap_1_spread_off (runs/model/probe/logic-bench-new-cases-rtl-0064946.txt). Each group of checks was also shown to fail on a deliberate test bug applied to a scratch copy (tests/cases/logic/bugs/).

| Test bug | Failed checks |
|---|---|
| planted fault lock_any_tap_toggles | 17: every stuck-tap case and late_tap_1_spread_off, lock rose |
| search_inverted, the search's comparison the wrong way round | 146: every cold run and dropout (cal_fail, no lock), the search trials, the ten periods, refused values and FIR mode (no lock to start from) |
| monitor_never_void | 7: dropout_in_trial_1 to _6 and dropout_in_monitor_gate, no void gate |
| settings_at_once, accepted settings not waiting for the top | 1: spread_ten_periods, lock never up at a top, because the triangle no longer runs |
| no_release_correction | 29: the tap spacing of the cold runs at tt and ff, of the dropouts and of FIR mode on (tap 2 one cycle late, or other taps after a return) |
| ratio_unchecked | 9: refused_values, the two ratios not refused, and every later apply refused as busy |
| reference_gap_clocks_logic, the plant clocking the logic through a dropout | 54: every dropout case (lock never falls, no STATUS flags), the void gates |
| missed_cycle_freezes_async, the held dropout from either rule on the asynchronous freeze | 6: async_freeze in the dropouts of 1 to 3 edges, each seed (the freeze 73 to 79 ns after the first missing edge, the nearest running clk edge 0.3 to 3.6 ns away); the 4-edge seed 2 case adds its listed miss |
| dropout_hold_removed, the missed-cycle rule holding nothing | 13: the held codes in the two 2-edge dropouts and the 4-edge seed 1 (fine moved 215 to 724 times, the integral 10 to 983 times), tap spacing after the return in seven of the eight dropouts of 1 to 4 edges, relock in the same three |
| slip_check_removed, the slip check never flagging a slip | 4: slip_fast_50000, slip_slow_50000, slip_fast_100000 and slip_slow_100000, lock high in 227 to 287 cycles from cycle 140 on; slip_fast and slip_slow still pass on the run-length rule |

`tests/logic/run-bugs.sh`, a stage of the unit tests in `scripts/test-all`, keeps slip_check_removed in that state. It runs the slip cases on the tree as it is, where they must pass, then copies rtl/, src/, mk/ and the test inputs to a temporary folder, applies the patch, builds the bench there and runs only the slip cases (`--only slip_`). Each of the four fast cases that fails counts as passed, and the script ends with `N passed, N failed`. A patch that does not apply, a build that fails or a bench without its count is a failure. It takes about 80 CPU-seconds, nearly all of it the build. The other bugs of the table are not rerun there.

## Testbenches

`tests/rtl/run.sh` compiles every tests/rtl/tb_*.sv with the whole of rtl/ under Icarus and passes a bench only if it prints `RESULT tb_NAME 0`. dco_plant.svh is a behavioural DCO in time (coarse and fine steps, prescaler, four 26/27 dividers released like the analog top, SAFF decisions), loop_plant.svh a cycle model of the DCO phase at each tap, and host_port.svh the register port tasks. The whole set took 5 min 25 s on one core at commit 2fc4d9d, about 25 s of it the loop filter's side-by-side comparison.

| Bench | What it checks | Result (commit of this text) |
|---|---|---|
| tb_digital | cold lock, spreading with the feed 10 % off either way, 10 µs dropout and relock, monitor reading with spreading off and the gate asked for at the bottom, the DCO stopping with lock up | 0 failures: cold lock 16.53 µs, span 19 counts, relock 2.63 µs, monitor 3413 of 3413 to 3414, lock down and loss of lock up 230 ns after the DCO stopped (at the present reset values, with the threshold dither while the monitor runs with spreading off) |
| tb_band_search | bands 4 % off either way, small steps, targets out of reach, clk_mon stopped at trial 3, a dropout in each of the six trials' gates, reruns | 0 failures: band error −0.65 and −0.54 %, every dropout gate void and the search then locked, cal_fail in every failing case, third search gives cal_fail |
| tb_registers | reset values, reserved addresses 0x19 to 0x1f reading 0 after a write, refused values with their causes, torn write, settings at the triangle's top, triangle period and depth, FIR-mode realignment, a monitor gate aligned with the top | 0 failures |
| tb_lock | true lock, slips, stuck taps with the fraction sweeping and fixed, loss of lock | 0 failures (table above) |
| tb_mistrim | feed held 20 % low and 20 % high: three 10 µs dropouts ending mid-ramp, then two periods | 0 failures: relock 1.29 to 2.09 µs, lock never fell |
| tb_pull_in | after a dropout the integral stays while the tap sum keeps its sign, late and early, and moves from the cycle after it turns; a sum that never turns releases it after 255 cycles; the synchronous hold keeps the codes and the dividers held and pulls in alike; a cold start and reset do not set it | 0 failures |
| tb_dropout | quiet reference, missed cycles armed by lock, hold and acknowledge, stale acknowledge, heartbeat, the asynchronous freeze raised by the quiet rule and not by a missed cycle, and lowered with the release | 0 failures, dropout 99 ns after the reference stopped |
| tb_monitor | counts at two frequencies and two gates, void gate, dead and stopped clk_mon | 0 failures |
| tb_reset | sscg_logic outputs never unknown once reset is asserted; sscg_digital with clk_mon and tap0 held still | 0 failures, reset_unknown_outputs = 0, cal_fail after clk_mon never starts |
| tb_slip_check | slip_check alone: one edge a cycle, one cycle with 0, 2 or 3 edges, 20 cycles of three, tap 0 5 % and 10 % fast and slow, a held divider and its release, a dead divider; each cycle's slip against the edge count of the cycle it judges | 0 failures: one slip for each odd cycle, 20 for the 20 cycles of three, 20, 22, 38 and 45 slips over 400 tap edges at 5 % fast, 5 % slow, 10 % fast and 10 % slow (19, 21, 36 and 44 by the frequency difference alone), none around the held divider |
| tb_sigma_delta | the modulator against its equations at 0.2 to 0.8, the dither at 2^-8, the threshold dither at every window (bit-exact, no overload, its own sum exactly between −7 and 7 level steps), runaway outside the range | 0 failures |
| tb_loop_filter | sign through the tap sum, gains, IIR steps, feed and clamps, and the former filter alongside on 60,000 cycles of random decisions, gains, IIR shifts, feeds, loads and resets | 0 failures, no cycle on which the two differ |
| tb_swing_mean | swing_mean alone: a 150-cycle first swing, a ramp from 500 LSB ended by a reversal (mean 574.5 LSB), no second load before clear, a 100-cycle first swing that starts the count again at its reversal, a stretch of 60 cycles that ends turning the sum the other way (no load) and then the same way (mean 700 LSB), negative control counted as zero | 0 failures |
| tb_taps | loop core as before, and it checks the delay line on the taps' own bits and that mc differs from them only on a probe's flip and undo, one tap at a time, and sees at least one probe | 0 failures |

We checked that the benches catch planted faults, each in a scratch copy of rtl/: apply without range checks (tb_registers, 2007 failures), any command sending the staged copy (tb_registers, 1), the missed-cycle rule armed without lock (tb_dropout, 5), the gain registers of the earlier design still in (tb_registers, 2), the synchronous hold ignored by the loop core (tb_pull_in, 4), the freeze raised by either rule (tb_dropout, 1), no toggle rule (tb_lock, 4), no void flag (tb_monitor, 1), the search's comparison inverted (tb_band_search, 10), loss_of_lock without a reset value in clk_mon (tb_reset, 3), a monitor gate that ignores its alignment (tb_registers, 1), the T/6 window's step doubled (tb_sigma_delta, 1), the threshold dither's level added whole instead of its difference (tb_sigma_delta, 6), the threshold dither left on with spreading on (tb_registers, 1), the FILTER field taken from bits 7:6 (tb_registers, 1), the integral not held after a dropout (tb_pull_in, 3, and tb_mistrim, 1), the hold ended on the same sign instead of a turn (tb_pull_in, 3), the hold without its time-out (tb_pull_in, 2), and in the loop filter's five next states the rounding half off by one (tb_loop_filter, 3), the integral's top clamped one code low (2), a logical shift in the IIR (1) the fine code clamped at 1022 (3), the slip check on the parity of the count alone, as the toggle check was (tb_slip_check, 3), a slip only for a cycle without an edge (tb_slip_check, 6), no slip ever (tb_slip_check, 10) and the check not disarmed by realign[0] (tb_slip_check, 1).

## Lint and synthesis

`verilator --lint-only -Wall --top-module sscg_digital rtl/*.sv` is clean. Three waivers (lint_off UNUSEDSIGNAL around the declarations) cover signals that are left unused on purpose: the busy, timeout and valid outputs of the status crossing and the clk_mon side of the monitor crossing, where nothing waits on them, the depth in the clk copy of the settings, which acts through the step, and the six lowest integral bits in sscg_logic, below the lock detector's resolution.

`yosys -p "read_slang rtl/*.sv; synth -top sscg_digital"` reads and maps the top with no warning from the reader. The generic netlist, which this Yosys (0.69) flattens, has 21 087 cells, 2661 of them flops. The only other message is ABC noting that one of its networks is combinational. The four gain multipliers, the feed multiplier, the wide comparisons of the calibration and the loop filter's five next states are most of the logic. The gain multipliers work on settings that change rarely, so one time-shared multiplier would do for all four if the flow shows the area or power is too high. The quiet-tap probe took the generic netlist from 24 294 to 25 122 cells and from 2819 to 2869 flops (yosys on the probe alone and on the tree before it, with the gain calibration still in), most of it the probed tap's 28-bit lead and its furthest value. Their comparison sits on the path from clk to mc, which the dividers capture half a cycle later.

### Loop filter timing

The decisions are ready at the reference's rising edge, which is clk's falling edge, so every path from early[3:0] to a register has half a cycle (8.33 ns), and a path between registers has a whole one (16.67 ns). `scripts/logic-timing` gives the loop filter's paths both ways. It synthesises the top as above with `synth -flatten`, counts gate levels with `scripts/logic-depth` (every Yosys internal gate is one level, and a path ends on a flop's data or enable pin), then maps the netlist to the slow-corner Liberty (sky130_fd_sc_hd__ss_100C_1v60) with `dfflibmap` and `abc -liberty`, without sizing or buffering, and times it with OpenSTA with clk at 16.667 ns and early launched on its falling edge. The steps, with the folder build/timing, are these.

```
yosys -p "read_slang rtl/*.sv --top sscg_digital; synth -flatten -top sscg_digital; write_json generic.json"
scripts/logic-depth generic.json --from '^early$' --to 'u_loop_filter\.' --to-file loop_filter.sv
scripts/logic-depth generic.json --from 'u_loop_filter\.' --from-file loop_filter.sv --to 'u_loop_filter\.' --to-file loop_filter.sv
yosys -p "read_json generic.json; rename -wire -suffix _reg t:\$_DFF*; dfflibmap -liberty LIB; abc -liberty LIB; opt_clean;
          hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; write_verilog -noattr mapped.v"
sta build/timing/timing.tcl    # create_clock -period 16.667 clk, set_input_delay 0 -clock_fall early, report_checks
```

The filter's registers are integral, iir and fine, picked by the flops' source file, because the port wires that carry other registers into the filter share their names. Arrival times count from clk's rising edge, so an early path starts at 8.33 ns.

| Path (scripts/logic-timing, ss 100 °C 1.60 V, no sizing) | Before | After |
|---|---|---|
| early to the filter's registers, gate levels | 127 (fine) | 12 |
| early to the filter's registers, arrival and slack | 49.99 ns, −33.50 ns | 17.00 ns, −0.65 ns |
| filter register to filter register, gate levels | 119 | 113 |
| filter register to filter register, arrival and slack | 37.30 ns, −20.80 ns | 34.65 ns, −18.30 ns |
| any register to the filter, arrival and slack | 39.80 ns, −23.30 ns | 38.29 ns, −21.95 ns |
| generic cells, mapped area | 24 294, 196 437 µm² | 21 087, 178 952 µm² |

Before is rtl/ at commit 0064946, whose filter worked on the tap sum after the decisions (kept as tests/rtl/loop_filter_reference.sv), and after is the filter that picks one of five next states, with the background gain calibration taken out. The early path falls from 127 to 12 gate levels. Unsized, its arrival depends on how ABC happens to map the rest of the netlist: 14.07 ns (2.14 ns of slack) with the gain calibration still in, and 17.00 ns (0.65 ns late) without it, so the half cycle is closed only by the flow's sizing, which is not built. The path between the filter's registers does not meet the whole cycle in this mapping (failure note on the loop filter update too slow for half a reference cycle), and the worst path into the filter starts at a setting register of the status crossing, which changes only when new settings apply. Other registers also take early and have half a cycle. In the same mapped netlist the feed trim's correlation and the lock detector's lock flop are 37 gate levels from early.

## Not built yet

- A background measure of the loop gain that holds the bandwidth within ±10 % after the calibration, in every mode and at both stimulus amplitudes. The gains are scaled once from the measured fine range, to within about one count in 18 (6 %), and then stay. With spreading off the 5 ps bandwidth is about twice the 20 ps one (Loop model, Model bench), which a trim settled without a stimulus cannot mend. Background gain calibration describes a scheme that can be measured.
- A tap release correction that follows the staggered taps' starting cycle per corner. tap_control corrects each tap's first k counts by round(k f) less the sum of the bits tap 0 counted before it, on the assumption that taps 1 to 3 start on the DCO edge after tap 0's counted edge (tests/rtl/tb_release.sv). With the stagger, taps 1 and 3 start half a cycle later at tt and ss and half a cycle earlier at ff.
- A faster feed trim. The present trim moves 1/128 a period.
- A frequency check against the monitor count in the lock detector. The slip check on tap 0 stands in for it.
- While the monitor measures spread depth, the triangle runs 2002 cycles a period and 40 periods are averaged. The host can do this with SPREAD_HALF_PERIOD 1001 and aligned gates, but nothing averages for it.

## d_cosim wrapper

The transistor loop deck runs sscg_logic, not sscg_digital. The deck starts in the tracking gear from preloaded codes, with no band search, calibration or register traffic, and it has no prescaler clock or host clock to give. sscg_logic is the part of the logic that acts during that run, and it is the same module that sscg_digital instantiates. The wrapper also holds a slip_check on tap0, the analog top's buffered tap 0 output, and feeds its slip to sscg_logic as the digital top does, so lock there is judged on every rule of the lock detector. freeze and hold are tied low, because the deck has no dropout detector.

`sim/sscg_cosim.v` wraps sscg_logic for ngspice's d_cosim with one input and one output vector, because vlnggen orders the ports by Verilator's header. d_cosim maps the first node of each A-line vector to the vector's MSB, and the wrapper lays the bits out so that the A-line reads in port order. The input vector is clk, rst_n, early[0] to early[3] and tap0:

```
.model sscg d_cosim simulation="./sscg_cosim.so" delay=10p
alogic [d_clk d_rst d_e0 d_e1 d_e2 d_e3 d_tap0]
+ [d_mc0 d_mc1 d_mc2 d_mc3 d_ra0 d_ra1 d_ra2 d_ra3
+  d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9
+  d_lock d_acq d_s0 d_s1 d_s2 d_s3] sscg
```

d_s0 to d_s3 are the tap sum in two's complement. The integral code is left out because vlnggen's shim shifts a 32-bit int, so a vector must stay below 32 bits. start is tied high and realign_request low.

At time zero the wrapper reads `preload.mem` from the current folder with $readmemh. It holds ten hexadecimal words, one a line, in this order (// comments are allowed). A missing file gives a Verilator warning and these defaults:

| Word | Meaning | Default |
|---|---|---|
| 0 | coarse code | 00 |
| 1 | integral code, 10.8 bits | 20000 (512.0) |
| 2 | gear, 1 = acquisition | 0 |
| 3 | modulator fraction | aaaaab |
| 4 | FIR mode | 1 |
| 5 | kp tracking | 0e |
| 6 | ki tracking | 04 |
| 7 | kp acquisition | 1c |
| 8 | ki acquisition | 10 |
| 9 | IIR shift | 3 |

`sim/build_cosim.sh OUTDIR` builds `OUTDIR/sscg_cosim.so` with `ngspice vlnggen` from the sources, in OUTDIR. `sim/cosim_demo.sp`, run in that folder, drives clk, rst_n, early and a tap0 at the reference rate through adc_bridge and shows the release and the filter responding: realign[3] falls three cycles after realign[0], fine first moves two cycles after that, and with all taps late from then to 600 ns the fine code climbs from 512 to 526 with the preload.mem gains (kp 56, ki 64).

## Behavioural closed loop

`sim/run_loop.sh OUTDIR [OFFSET_PPM STEP_PS START_DEG]` builds the logic and `sim/loop_dividers.v`, then runs `sim/loop_behavioural.sp` through the same case as the transistor loop (170 reference cycles, tracking gear, preloaded code 512, a 250 ps reference phase step at cycle 24; the transistor bench now runs 80 cycles with a 100 ps step at cycle 8). The DCO is a d_osc at 1.6 GHz + (fine - fine0) × 94 kHz, with fine0 set so that code 512 is OFFSET_PPM fast, and it starts at START_DEG of its cycle. The four dividers are behavioural 26/27 counters in a second Verilated library that capture mc on their own output edge and retime realign like the analog top, and divider 0's output is also the logic's tap0. Four d_dff detectors are clocked by a 60 MHz PWL reference, whose edges from cycle 24 on are delayed by STEP_PS. With LOOP_REUSE=1 the libraries already in OUTDIR are kept. The run takes about 25 s.

The script reads the waveforms with loopmeas, as the transistor bench does, and prints its figures (lock, slips, the last-32-cycle frequency from DCO edges). The tap-averaged phase still carries the modulator's pattern of ±100 ps or more, so loopmeas' settling figure (30 ps band on the raw tap average) never settles here. The deck therefore also prints `dco_settle_cycles`, the cycles after the step until the DCO's own phase error (the tap average less the modulator's share) stays within 20 ps of its mean over the last 32 cycles.

Twelve runs with the defaults above, start phase 137.5° × seed:

| Seed | Start (°) | Offset (ppm) | Step (ps) | Lock rise (cycle) | Settle (cycles) | Last 32 cycles (ppm) |
|---|---|---|---|---|---|---|
| 1 | 137.5 | -300 | +250 | 76 | 77 | 1.2 |
| 2 | 275.0 | 0 | +250 | 76 | 85 | -12.7 |
| 3 | 52.5 | +300 | +250 | 76 | 68 | -12.3 |
| 4 | 190.0 | -300 | -250 | 76 | 43 | -3.4 |
| 5 | 327.5 | 0 | -250 | 76 | 85 | 22.1 |
| 6 | 105.0 | +300 | -250 | 76 | 46 | -10.1 |
| 7 | 242.6 | -300 | -250 | 76 | 6 | -7.9 |
| 8 | 20.1 | 0 | +250 | 76 | 69 | 20.0 |
| 9 | 157.6 | +300 | +250 | 76 | 74 | -13.2 |
| 10 | 295.1 | -300 | +250 | 76 | 54 | 2.0 |
| 11 | 72.6 | 0 | -250 | 76 | 77 | 6.2 |
| 12 | 210.1 | +300 | -250 | 76 | 44 | 19.2 |

Lock rose at cycle 76 and stayed high in every run, with no slip. These twelve runs used the earlier lock detector, which watched only the integral's window. The worst frequency error is 22 ppm. The event model (below) gives the same picture over 72 runs (12 start phases, three offsets, both steps): worst 42 ppm, rms 16.5 ppm, against 217 ppm worst and lock as late as cycle 158 with the first gains (kp 20, ki 20, shift 2). Settling is the weak point. Five of the twelve runs settle within 60 cycles of the step and the slowest take 85, because the 250 ps step is slewed at about 7 ps a cycle and the phase then has to find its step of the staircase. The largest excursion after the step reaches 680 ps in some runs, more than the step itself, and its cause has not been traced yet.

With the present lock detector the deck's default case (300 ppm, 250 ps, start 0°) raised lock at cycle 124, after the DCO's phase had settled (cycle 97), with 18 ppm over the last 32 cycles and no slip. Three cases with 100 ps steps (0 ppm at 0°, 300 ppm at 137.5°, -300 ppm and -100 ps at 275°) raised lock at cycles 76, 108 and 76. The detector now needs a settled phase and a whole passing window, so a transistor run of about 80 cycles with its step at cycle 8 can end before lock rises, and the loop bench's length has to allow for it.

With the slip check fed from divider 0 in the wrapper, the default case (`make behavioural`) still raised lock at cycle 124 and held it, with 4.7 ppm over the last 32 cycles and no slip. With the DCO 50,000 ppm fast at code 512 (`sim/run_loop.sh OUTDIR 50000 250 0`), beyond the fine range, loopmeas counted 32 slips over the four taps and lock never rose. The same case with the slip check removed (the deliberate test bug slip_check_removed applied to a copy) raised lock at cycle 76 and held it to the end, so the wrapper's check is what keeps lock low there.

For sweeps we use an event model of the same loop in C++ around the Verilated logic, with the DCO phase integrated exactly between code changes. It runs a case in about 10 ms, so that gains, IIR placement and dither variants could be compared over hundreds of runs. It agrees with the deck on the lock cycle and on the spread of the frequency error (rms 16.5 ppm there, 12.9 ppm over the twelve deck runs), not run by run, because the deck's d_osc moves its edges by up to a time step.
