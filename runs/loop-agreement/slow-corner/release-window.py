#!/usr/bin/env python3
"""Where tap 0's first count starts against the reference edge that released it.

Usage: release-window.py LOOP_DAT VDD
The first counted clk_int edge is 25 + mc edges before the edge that tap 0's first output counted
(the rising edge before the falling edge that the output follows, as loopmeas takes the divider
delay). A model whose release threshold lies between the edge before it and that edge starts the
same count.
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
    clock = crossings(column("v(xtop.clk_int)"))
    falling = crossings(column("v(xtop.clk_int)"), False)
    edge = crossings(column("v(xtop.out0)"))[0]
    counted = np.where(clock < falling[falling < edge][-1])[0][-1]

    # The release is the last reference edge more than 25.5 DCO periods before the counted edge
    period = np.mean(np.diff(clock[:100]))
    release = reference[reference < clock[counted] - 25.5 * period][-1]
    mc = int(np.interp(release + 1e-9, time, column("v(mc0)")) > threshold)
    first = counted - (25 + mc)
    print(f"first_tap0_edge_ns = {edge * 1e9:.4f}")
    print(f"divider_delay_ps = {(edge - clock[counted]) * 1e12:.1f}")
    print(f"release_reference_ns = {release * 1e9:.4f}")
    print(f"mc = {mc}")
    print(f"first_count_edge_ps = {(clock[first] - release) * 1e12:+.1f}")
    print(f"edge_before_ps = {(clock[first - 1] - release) * 1e12:+.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], float(sys.argv[2]))
