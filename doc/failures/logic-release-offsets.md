# Tap offsets that changed from one release to the next

Taps 1 to 3 were released on tap 0's output edges, so each started a whole number of DCO cycles after
tap 0. The number depended on the modulator bits in the delay line at the release, and tap k kept an offset
of T times the sum of (b - f) over those bits. The offsets changed between starts, and with them the loop:
over the eight delay-line states the model gave 3.9 to 8.6 ps of jitter and 0.40 to 2.1 MHz of bandwidth at
the slow corner (model, relock, first settings).

The logic now corrects the release. tap_control computes round(k f) less the sum of the first k bits for tap
k and flips tap k's mc over its first k counts until that many DCO cycles are added or removed, then returns
the tap to its own delayed bit. tests/rtl/tb_release.sv checks the offsets from edge times over the eight
states, three start phases, three frequency errors and four fractions, and fails on the old release. The
model's relock check then gives a bandwidth spread of 2.3 to 3.8 % and a jitter spread of 5.1 to 5.7 % at ss
and ff (model bench, this round's netlists).

The rule assumes that taps 1 to 3 start on the DCO edge after tap 0's counted edge. With the stagger, taps 1
and 3 start half a cycle later at tt and ss and half a cycle earlier at ff (failure note on the staggered
taps' release cycle), which the correction does not yet take into account.
