"""Enable bench figures: the IF outputs' distance from the common mode when ready rises, and how
long before ready they came within the band."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import startup  # noqa: E402

BAND_MV = 20.0
LOGIC_HIGH = 1.0
LO_STOPPED = 0.1
COLUMNS = startup.OUTPUTS + ["v(lo_run)", "v(ready_a)", "v(lo_i_p)", "v(lo_q_n)"]


def first_rise(run, column, what, share=0.5):
    rises = measure.crossings(run["scale"], run[column], share * LOGIC_HIGH, True)
    if not rises.size:
        raise measure.MeasureError(f"{what} never rises")
    return float(rises[0])


def distance_mv(run):
    """Largest distance of the four outputs from the common mode, at every time point."""
    return 1e3 * np.max([np.abs(run[name] - startup.COMMON_MODE) for name in startup.OUTPUTS], axis=0)


def settled_time(run, ready):
    """Instant the outputs last came within the band before ready, or first after it."""
    time = run["scale"]
    entries = measure.crossings(time, -distance_mv(run), -BAND_MV, True)
    inside_at_ready = startup.settle_error_mv(run, ready) <= BAND_MV
    if inside_at_ready:
        before = entries[entries <= ready]
        return float(before[-1]) if before.size else float(time[0])
    after = entries[entries > ready]
    if not after.size:
        raise measure.MeasureError(f"outputs not within {BAND_MV:g} mV by the end of the record")
    return float(after[0])


def check_lo_gated(run, lo_start):
    time = run["scale"]
    for column in ("v(lo_i_p)", "v(lo_q_n)"):
        early = run[column][time < lo_start]
        if early.size and np.max(np.abs(early)) > LO_STOPPED:
            raise measure.MeasureError(f"{column} moves before lo_en")


def main(folder):
    measure.check_operating_point(folder)
    run = measure.read_table(os.path.join(folder, "enable.dat"), COLUMNS)
    ready = first_rise(run, "v(ready_a)", "ready")
    # the gated LO follows lo_en's own edge, so it may move from the edge's foot
    check_lo_gated(run, first_rise(run, "v(lo_run)", "lo_en", share=0.05))
    measure.figure("settle_error_mv", startup.settle_error_mv(run, ready))
    measure.figure("settle_margin_ns", 1e9 * (ready - settled_time(run, ready)))


if __name__ == "__main__":
    measure.run_post(main, "enable")
