"""Mixer bench figures: gain, I/Q errors, power and switch-gate windows."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LO = 2.4e9
IF = 20e6
SOURCE = 0.01
VCM = 0.3
SETTLE = 55e-9
SHIFT = 10e-9
SETTLED_DEG = 0.1
SETTLED_DB = 0.02
PERIOD_IF = 1.0 / IF
GATES = ["g_ip", "g_qp", "g_in", "g_qn"]


def signed_phase_error_deg(in_phase, quadrature):
    """Q's lead over I less 90 deg, wrapped to +-180 deg."""
    if in_phase == 0 or quadrature == 0:
        raise measure.MeasureError("phase of a zero amplitude")
    lead = math.degrees(cmath.phase(quadrature) - cmath.phase(in_phase))
    return measure.wrap_deg(lead - 90.0)


def signed_gain_error_db(in_phase, quadrature):
    return measure.gain_db(quadrature, abs(in_phase))


def main(folder):
    measure.check_operating_point(folder)
    vdd = measure.corner_value("SIGNOFF_VDD")
    vddlo = measure.corner_value("SIGNOFF_VDDLO")
    start, stop = SETTLE, SETTLE + PERIOD_IF

    gate_columns = [f"v(xdut.xfront.xcore.{gate})" for gate in GATES]
    columns = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)", "i(vdd)", "i(vddlo)"] + gate_columns
    run = measure.read_table(os.path.join(folder, "mixer.dat"), columns)
    time = run["scale"]

    # conversion gain and I/Q errors
    in_phase = measure.tone(time, run["v(if_i_p)"] - run["v(if_i_n)"], IF, start, stop)
    quadrature = measure.tone(time, run["v(if_q_p)"] - run["v(if_q_n)"], IF, start, stop)
    # the same figures from a window 10 ns earlier tell whether the record has settled
    early_in_phase = measure.tone(time, run["v(if_i_p)"] - run["v(if_i_n)"], IF, start - SHIFT, stop - SHIFT)
    early_quadrature = measure.tone(time, run["v(if_q_p)"] - run["v(if_q_n)"], IF, start - SHIFT, stop - SHIFT)
    drift_deg = abs(measure.phase_error_deg(in_phase, quadrature) - measure.phase_error_deg(early_in_phase, early_quadrature))
    drift_db = abs(measure.gain_error_db(in_phase, quadrature) - measure.gain_error_db(early_in_phase, early_quadrature))
    measure.figure("settling_deg", drift_deg)
    if drift_deg > SETTLED_DEG or drift_db > SETTLED_DB:
        raise measure.MeasureError(f"not settled: I/Q errors move by {drift_deg:.3f} deg and {drift_db:.3f} dB in 10 ns")

    measure.figure("gain_db", measure.gain_db(in_phase, SOURCE))
    measure.figure("gain_db", measure.gain_db(quadrature, SOURCE))
    measure.figure("phase_error_deg", measure.phase_error_deg(in_phase, quadrature))
    measure.figure("gain_error_db", measure.gain_error_db(in_phase, quadrature))

    # signed I/Q errors for the Monte Carlo statistics: Q's lead past 90 deg, and Q's gain over I's
    measure.figure("phase_error_signed_deg", signed_phase_error_deg(in_phase, quadrature))
    measure.figure("gain_error_signed_db", signed_gain_error_db(in_phase, quadrature))

    # output common mode against vcm
    common = [measure.average(time, run[column], start, stop) for column in columns[:4]]
    measure.figure("cm_error_mv", 1e3 * abs(measure.worst([value - VCM for value in common])))

    # supply power, phase generator and bias reference included
    power = -vdd * measure.average(time, run["i(vdd)"], start, stop)
    power -= vddlo * measure.average(time, run["i(vddlo)"], start, stop)
    measure.figure("power_mw", power * 1e3)
    measure.figure("lo_power_mw", -vddlo * measure.average(time, run["i(vddlo)"], start, stop) * 1e3)

    # switch-gate windows above turn-on, and edges
    replica = measure.read_table(os.path.join(folder, "replica.dat"), ["i(vrep_d)"])
    turn_on = measure.turn_on_voltage(replica["scale"], replica["i(vrep_d)"], vddlo)
    measure.figure("turn_on_v", turn_on)
    windows, rises, falls = [], [], []
    for column in gate_columns:
        windows.append(measure.pulse_window(time, run[column], turn_on, 1.0 / LO, start, stop))
        rise, fall = measure.edge_times(time, run[column], 0.0, vddlo, start, stop)
        rises.append(rise)
        falls.append(fall)
    measure.figure("window_min_pct", 100 * min(windows))
    measure.figure("window_max_pct", 100 * max(windows))
    measure.figure("edge_max_ps", 1e12 * max(rises + falls))


if __name__ == "__main__":
    measure.run_post(main, "mixer")
