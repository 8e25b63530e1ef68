#!/usr/bin/env python3
"""Decision of a lone SAFF on one recorded ref edge and one tap edge of a loop record.

Usage: saff-replay.py LOOP_DAT HEADER CELLS VDD EDGE TAP SHIFTS_PS [RAMP_PS]
EDGE counts ref's rising edges from 0 and TAP picks v(xtop.out<TAP>), whose nearest rising edge is
moved by each of the comma-separated SHIFTS_PS. With RAMP_PS the tap is a linear ramp of that
10 to 90 % time instead of the recorded edge. ref and the tap drive the pins from ideal sources, and
q carries the logic's buf_2. Prints the tap's lead on ref at vdd/2 and the decision for each shift.
"""
import subprocess
import sys

import numpy as np


def crossings(time, value, level):
    below = np.where((value[:-1] < level) & (value[1:] >= level))[0]
    return time[below] + (level - value[below]) * (time[below + 1] - time[below]) / (value[below + 1] - value[below])


def main(record, header, cells, vdd, edge, tap, shifts, ramp):
    names = open(record).readline().split()
    data = np.loadtxt(record, skiprows=1)
    time = data[:, 0]
    ref = data[:, names.index("v(xtop.ref)")]
    out = data[:, names.index(f"v(xtop.out{tap})")]
    ref_edge = crossings(time, ref, vdd / 2)[edge]
    tap_edges = crossings(time, out, vdd / 2)
    tap_edge = tap_edges[np.argmin(abs(tap_edges - ref_edge))]
    window = (time > ref_edge - 1.5e-9) & (time < ref_edge + 1.5e-9)

    # The ref edge lands at 2 ns in the replay
    def pwl(value, shift):
        points = [(0.0, value[window][0])] + [(t - ref_edge + 2e-9 + shift, v) for t, v in zip(time[window], value[window])]
        return " ".join(f"{t:.6e} {v:.5f}" for t, v in points if t >= 0)

    for shift in shifts:
        lead = (tap_edge - ref_edge) * 1e12 + shift
        if ramp is None:
            tap_source = pwl(out, shift * 1e-12)
        else:
            full = ramp * 1e-12 / 0.8
            centre = 2e-9 + lead * 1e-12
            tap_source = f"0 0 {centre - full / 2:.6e} 0 {centre + full / 2:.6e} {vdd}"
        deck = f"""SAFF replay
.include {header}
.include {cells}
vclk clk 0 pwl({pwl(ref, 0.0)})
vd d 0 pwl({tap_source})
vdd vdd 0 {vdd}
xdut vdd 0 clk d q saff
xlogic q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2
.options method=trap reltol=1e-4
.tran 2p 4n 0 5p
.control
set num_threads=1
run
meas tran q_end find v(q) at=3.9n
.endc
.end
"""
        with open("saff-replay.sp", "w") as text:
            text.write(deck)
        log = subprocess.run(["ngspice", "-b", "saff-replay.sp"], capture_output=True, text=True).stdout
        found = [line.split("=")[1] for line in log.splitlines() if line.startswith("q_end")]
        if not found:
            raise SystemExit(f"shift {shift}: ngspice printed no q_end")
        decision = "early" if float(found[0]) > vdd / 2 else "late"
        print(f"lead {lead:7.1f} ps: {decision}")


if __name__ == "__main__":
    if len(sys.argv) not in (8, 9):
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), int(sys.argv[5]), int(sys.argv[6]),
         [float(x) for x in sys.argv[7].split(",")], float(sys.argv[8]) if len(sys.argv) == 9 else None)
