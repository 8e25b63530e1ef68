#!/usr/bin/env python3
"""Cycle-by-cycle comparison of a ten-cycle transistor record with a model tenstep table.

Usage: compare.py LOOP_DAT PHASE_TABLE MODEL_TABLE START_EDGE_PS START_PHASE FREQUENCY_HZ [VDD]
PHASE_TABLE is loopmeas's --table of the record, MODEL_TABLE the tenstep --table of the model run
started at START_EDGE_PS (its start_phase_cycles is START_PHASE) and FREQUENCY_HZ. Edges are taken
at VDD / 2, as loopmeas takes them (VDD 1.8 V unless given).
"""
import sys

import numpy as np

PERIOD = 16.666667e-9
FRACTION = 0xAAAAAB / 2**24
NOMINAL = (26 + 2 / 3) * 60e6
THRESHOLD = 0.9


def rising(time, value):
    below = np.where((value[:-1] < THRESHOLD) & (value[1:] >= THRESHOLD))[0]
    return time[below] + (THRESHOLD - value[below]) * (time[below + 1] - time[below]) / (value[below + 1] - value[below])


def main(record, phase_table, model_table, start_edge_ps, start_phase, frequency):
    with open(record) as text:
        names = text.readline().split()
    data = np.loadtxt(record, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{record}: rows without {len(names)} columns")
    time = data[:, 0]
    column = lambda name: data[:, names.index(name)]
    clock = rising(time, column("v(xtop.clk_int)"))

    # The clk_int edge at the start edge has the model's whole DCO phase there, and the lag of both
    # runs is taken against the same grid, (26 + fraction) DCO cycles from each ref_in ramp's start
    start_edge = start_edge_ps * 1e-12
    first = int(np.argmin(abs(clock - start_edge)))
    if abs(clock[first] - start_edge) > 1e-12:
        raise SystemExit("no clk_int edge at the start edge")
    whole = round(start_phase + frequency * start_edge)

    def dco_phase(when):
        k = int(np.searchsorted(clock, when)) - 1
        return whole + (k - first) + (when - clock[k]) / (clock[k + 1] - clock[k])

    def level(name, when):
        return int(np.interp(when, time, column(name)) > THRESHOLD)

    transistor = [line.split() for line in open(phase_table)][1:]
    model = {int(line.split()[0]): line.split() for line in list(open(model_table))[1:]}
    print("| row | e0 t / m | e1 t / m | e2 t / m | e3 t / m | early t / m | tap sum t / m | fine t / m | DCO lag t / m (ps) | lag t - m (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in transistor:
        cycle, edge = int(row[0]), float(row[1])
        ideal = 2e-9 + (cycle + 1) * PERIOD
        lag = ((cycle + 1) * (26 + FRACTION) - dco_phase(ideal)) / NOMINAL * 1e12
        # SAFF outputs hold from shortly after the ref edge to the next one, and the logic takes
        # them at clk_logic half a period later
        early = "".join(str(level(f"v(early{k})", edge + PERIOD / 2)) for k in range(4))
        fine = sum(level(f"v(d_fine{bit})", edge - 0.2e-9) << bit for bit in range(10))
        other = model[cycle]
        errors = " | ".join(
            ("-" if row[2 + k] == "nan" else f"{float(row[2 + k]):.1f}") + " / " +
            ("-" if other[2 + k] == "nan" else f"{float(other[2 + k]):.1f}") for k in range(4))
        tap_sum = 4 - 2 * early.count("1")
        print(f"| {cycle} | {errors} | {early} / {other[6]} | {tap_sum} / {other[7]} | {fine} / {other[8]} | "
              f"{lag:.2f} / {float(other[9]):.2f} | {lag - float(other[9]):.2f} |")


if __name__ == "__main__":
    if len(sys.argv) not in (7, 8):
        raise SystemExit(__doc__)
    if len(sys.argv) == 8:
        THRESHOLD = float(sys.argv[7]) / 2
    main(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6]))
