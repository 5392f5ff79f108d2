import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

IF = 20e6
START, STOP = 15e-9, 65e-9


def record(amplitude, phase_deg, offset=0.0, step=2e-12):
    time = np.arange(0.0, 70e-9, step)
    value = offset + amplitude * np.cos(2 * math.pi * IF * time + math.radians(phase_deg))
    return time, value


# tone amplitude and phase

def test_tone_amplitude_and_phase():
    time, value = record(0.025, 30.0, offset=0.3)
    amplitude = measure.tone(time, value, IF, START, STOP)
    assert abs(abs(amplitude) - 0.025) < 1e-5
    assert abs(math.degrees(np.angle(amplitude)) - 30.0) < 0.05


def test_tone_rejects_lo_ripple():
    time, value = record(0.025, 0.0)
    value = value + 0.01 * np.sin(2 * math.pi * 2.4e9 * time)
    assert abs(abs(measure.tone(time, value, IF, START, STOP)) - 0.025) < 2e-5


def test_window_outside_record_fails():
    time, value = record(0.025, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, IF, START, 80e-9)


# gain and I/Q errors

def test_gain_db():
    assert abs(measure.gain_db(0.025, 0.01) - 7.9588) < 1e-3
    assert abs(measure.gain_db(0.05, 0.01) - 13.979) < 1e-3


def test_phase_error_is_absolute_and_wrapped():
    in_phase = 1.0 + 0j
    leads = np.exp(1j * math.radians(84.0))
    lags = np.exp(1j * math.radians(96.0))
    assert abs(measure.phase_error_deg(in_phase, leads) - 6.0) < 1e-9
    assert abs(measure.phase_error_deg(in_phase, lags) - 6.0) < 1e-9
    wrapped = np.exp(1j * math.radians(-268.0))
    assert abs(measure.phase_error_deg(in_phase, wrapped) - 2.0) < 1e-9


def test_phase_error_of_swapped_outputs():
    # Q lagging I by 90 deg is a sideband swap, a 180 deg error
    assert abs(measure.phase_error_deg(1.0 + 0j, -1j) - 180.0) < 1e-9


def test_gain_error_either_sign():
    assert abs(measure.gain_error_db(1.0, 10 ** (-3 / 20)) - 3.0) < 1e-9
    assert abs(measure.gain_error_db(10 ** (-3 / 20), 1.0) - 3.0) < 1e-9


def test_worst_either_order():
    assert measure.worst([0.4, -1.2]) == -1.2
    assert measure.worst([-1.2, 0.4]) == -1.2
    assert measure.worst([3.0, 5.0], key=lambda value: value) == 5.0
    assert measure.worst([5.0, 3.0], key=lambda value: value) == 5.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# pulse windows and edges

def trapezoid_pulses(period, high, edge, width, count=20):
    time = np.arange(0.0, count * period, 0.5e-12)
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - edge - width) / edge, 0.0, 1.0)
    return time, high * (rise - fall)


def test_pulse_window_and_edges():
    period = 1 / 2.4e9
    time, value = trapezoid_pulses(period, 1.2, 40e-12, 80e-12)
    share = measure.pulse_window(time, value, 0.6, period, 1e-9, 7e-9)
    assert abs(share - 120e-12 / period) < 1e-3
    rise, fall = measure.edge_times(time, value, 0.0, 1.2, 1e-9, 7e-9)
    assert abs(rise - 32e-12) < 0.5e-12
    assert abs(fall - 32e-12) < 0.5e-12


def test_pulse_window_level_above_pulse_fails():
    period = 1 / 2.4e9
    time, value = trapezoid_pulses(period, 1.2, 40e-12, 80e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_window(time, value, 1.3, period, 1e-9, 7e-9)


def test_edge_times_tell_rise_from_fall():
    period = 1 / 2.4e9
    time = np.arange(0.0, 20 * period, 0.5e-12)
    phase = np.mod(time, period)
    value = 1.2 * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - 120e-12) / 60e-12, 0, 1))
    rise, fall = measure.edge_times(time, value, 0.0, 1.2, 1e-9, 7e-9)
    assert abs(rise - 16e-12) < 0.5e-12
    assert abs(fall - 48e-12) < 0.5e-12


# turn-on voltage

def test_turn_on_voltage():
    gate = np.linspace(0.0, 1.4, 281)
    current = 1e-3 * np.log1p(np.exp((gate - 0.5) / 0.05))
    turn_on = measure.turn_on_voltage(gate, current, 1.2)
    on = 1e-3 * math.log1p(math.exp(0.7 / 0.05))
    expected = 0.5 + 0.05 * math.log(math.expm1(0.05 * on / 1e-3))
    assert abs(turn_on - expected) < 2e-3


def test_turn_on_voltage_sweep_short_fails():
    gate = np.linspace(0.0, 1.0, 101)
    with pytest.raises(measure.MeasureError):
        measure.turn_on_voltage(gate, gate ** 2, 1.2)


# wrdata files

def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vdd)\n 0 1 -2\n 1e-9 3 -4\n")
    table = measure.read_table(str(path), ["v(a)", "i(vdd)"])
    assert list(table["v(a)"]) == [1.0, 3.0]
    assert list(table["scale"]) == [0.0, 1e-9]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n",
    " time v(b)\n 0 1\n 1e-9 2\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["v(a)"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.dat"), ["v(a)"])


def test_figure_refuses_nan(capsys):
    with pytest.raises(measure.MeasureError):
        measure.figure("gain_db", float("nan"))
    measure.figure("gain_db", 8.25)
    assert capsys.readouterr().out == "gain_db = 8.25\n"


def test_check_operating_point(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(str(tmp_path))
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    measure.check_operating_point(str(tmp_path))
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(str(tmp_path))


# values printed in a log

def test_printed_values(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_db = 8.5\nNo. of Data Rows : 10\ngain_db = 8.25\nphase_error_deg = 0.3\n")
    assert measure.printed_values(str(path), "gain_db") == [8.5, 8.25]
    assert measure.printed_values(str(path), "phase_error_deg") == [0.3]


@pytest.mark.parametrize("text", ["gain_db = 8.5\n", "power_mw = \n", "power_mw = nan\n", "power_mw = 1,2\n"])
def test_printed_values_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.printed_values(str(path), "power_mw")


def test_printed_values_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.printed_values(str(tmp_path / "none.log"), "gain_db")
