"""Enable bench figure: the IF outputs' distance from the common mode 2 us after en rises."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import startup  # noqa: E402

SETTLE = 2e-6


def enable_time(run):
    """First rise of en through half its final level."""
    level = 0.5 * run["v(en)"][-1]
    rises = measure.crossings(run["scale"], run["v(en)"], level, True)
    if level <= 0 or not rises.size:
        raise measure.MeasureError("en never rises")
    return float(rises[0])


def main(folder):
    measure.check_operating_point(folder)
    run = measure.read_table(os.path.join(folder, "enable.dat"), startup.OUTPUTS + ["v(en)"])
    at = enable_time(run) + SETTLE
    measure.figure("settle_error_mv", startup.settle_error_mv(run, at))


if __name__ == "__main__":
    measure.run_post(main, "enable")
