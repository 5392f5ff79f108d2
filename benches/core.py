"""Core bench figures: I/Q phase and gain error of the switch currents."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

IF = 20e6
SETTLE = 55e-9
SHIFT = 10e-9
SETTLED_DEG = 0.1
SETTLED_DB = 0.02
PERIOD_IF = 1.0 / IF
COLUMNS = ["i(vsense_ip)", "i(vsense_in)", "i(vsense_qp)", "i(vsense_qn)"]


def currents(run, start, stop):
    """Differential I and Q switch currents at the IF over one window."""
    time = run["scale"]
    in_phase = measure.tone(time, run["i(vsense_ip)"] - run["i(vsense_in)"], IF, start, stop)
    quadrature = measure.tone(time, run["i(vsense_qp)"] - run["i(vsense_qn)"], IF, start, stop)
    return in_phase, quadrature


def signed_phase_deg(in_phase, quadrature):
    """Phase of Q against I, less the 90 deg by which Q leads for a tone above the LO."""
    return measure.wrap_deg(math.degrees(cmath.phase(quadrature) - cmath.phase(in_phase)) - 90.0)


def main(folder):
    measure.check_operating_point(folder)
    run = measure.read_table(os.path.join(folder, "core.dat"), COLUMNS)
    start, stop = SETTLE, SETTLE + PERIOD_IF

    in_phase, quadrature = currents(run, start, stop)
    phase = measure.phase_error_deg(in_phase, quadrature)
    gain = measure.gain_error_db(in_phase, quadrature)

    # the same figures from a window 10 ns earlier tell whether the record has settled
    early_in_phase, early_quadrature = currents(run, start - SHIFT, stop - SHIFT)
    drift_deg = abs(measure.wrap_deg(signed_phase_deg(in_phase, quadrature) - signed_phase_deg(early_in_phase, early_quadrature)))
    drift_db = abs(gain - measure.gain_error_db(early_in_phase, early_quadrature))
    measure.figure("settling_deg", drift_deg)
    if drift_deg > SETTLED_DEG or drift_db > SETTLED_DB:
        raise measure.MeasureError(f"not settled: I/Q errors move by {drift_deg:.3f} deg and {drift_db:.3f} dB in 10 ns")

    measure.figure("phase_error_deg", phase)
    measure.figure("gain_error_db", gain)
    measure.figure("if_current_ua", 1e6 * abs(in_phase))


if __name__ == "__main__":
    measure.run_post(main, "core")
