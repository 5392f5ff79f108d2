"""Droop bench figures: conversion gain of I and Q with the tone at LO + 1 MHz."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

IF = 1e6
SOURCE = 0.01
SETTLE = 150e-9
SHIFT = 50e-9
SETTLED_DB = 0.01
PERIOD_IF = 1.0 / IF
CHANNELS = [("v(if_i_p)", "v(if_i_n)"), ("v(if_q_p)", "v(if_q_n)")]


def main(folder):
    measure.check_operating_point(folder)
    columns = [column for pair in CHANNELS for column in pair]
    run = measure.read_table(os.path.join(folder, "droop.dat"), columns)
    time = run["scale"]
    start, stop = SETTLE, SETTLE + PERIOD_IF

    gains, moved = [], 0.0
    for positive, negative in CHANNELS:
        value = run[positive] - run[negative]
        gain = measure.gain_db(measure.tone(time, value, IF, start, stop), SOURCE)
        # the same gain from a window 50 ns earlier tells whether the record has settled
        early = measure.gain_db(measure.tone(time, value, IF, start - SHIFT, stop - SHIFT), SOURCE)
        moved = max(moved, abs(gain - early))
        gains.append(gain)

    measure.figure("settling_db", moved)
    if moved > SETTLED_DB:
        raise measure.MeasureError(f"not settled: gain moves by {moved:.4f} dB in 50 ns")
    for gain in gains:
        measure.figure("gain_db", gain)


if __name__ == "__main__":
    measure.run_post(main, "droop")
