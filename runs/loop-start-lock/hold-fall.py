#!/usr/bin/env python3
"""hold0's fall against the ref edge that clocks it, and the clk_int edges about it.

Usage: hold-fall.py LOOP_DAT VDD, on a loop deck record that saves v(xtop.hold0) and v(d_realign0).
"""
import sys

import numpy as np


def main(record, vdd):
    with open(record) as text:
        names = text.readline().split()
    data = np.loadtxt(record, skiprows=1)
    time = data[:, 0]
    column = lambda name: data[:, names.index(name)]
    threshold = vdd / 2

    def crossings(value, rising=True):
        if rising:
            index = np.where((value[:-1] < threshold) & (value[1:] >= threshold))[0]
        else:
            index = np.where((value[:-1] >= threshold) & (value[1:] < threshold))[0]
        return time[index] + (threshold - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])

    reference = crossings(column("v(xtop.ref)"))
    hold = crossings(column("v(xtop.hold0)"), False)
    realign = crossings(column("v(d_realign0)"), False)
    clock = crossings(column("v(xtop.clk_int)"))
    falling = crossings(column("v(xtop.clk_int)"), False)
    if len(hold) == 0:
        raise SystemExit(f"{record}: hold0 never falls")
    edge = reference[reference < hold[0]][-1]
    near = lambda edges: np.round((edges[(edges > edge - 1e-9) & (edges < edge + 2e-9)] - edge) * 1e12, 1)
    print(f"reference_edges_ns = {' '.join(f'{t * 1e9:.4f}' for t in reference)}")
    print(f"realign_falls_ns = {' '.join(f'{t * 1e9:.4f}' for t in realign)}")
    print(f"hold0_fall_after_ref_ps = {(hold[0] - edge) * 1e12:.1f}")
    print(f"clk_int_rising_about_ref_ps = {' '.join(str(t) for t in near(clock))}")
    print(f"clk_int_falling_about_ref_ps = {' '.join(str(t) for t in near(falling))}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], float(sys.argv[2]))
