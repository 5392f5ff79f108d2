import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from records import write_record  # noqa: E402
import records  # noqa: E402

TONE_V = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (model.TONE_DBM / 10))
GAIN = 2.6
STEP = 0.1e-9
COLUMNS = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


# switch conductance

@pytest.mark.parametrize("k, threshold, slope", [(0.15, 0.51, 0.05), (0.09, 0.62, 0.035)])
def test_conductance_fit_recovers_its_curve(k, threshold, slope):
    overdrive = np.arange(-0.2, 1.2, 0.005)
    measured = model.conductance(overdrive, k, threshold, slope)
    fitted = model.fit_conductance(overdrive, measured)
    assert fitted[0] == pytest.approx(k, rel=0.02)
    assert fitted[1] == pytest.approx(threshold, abs=0.005)
    assert fitted[2] == pytest.approx(slope, rel=0.03)
    assert fitted[3] < 0.01


def test_conductance_fit_refuses_a_switch_that_never_conducts():
    overdrive = np.arange(-0.2, 1.2, 0.005)
    with pytest.raises(measure.MeasureError):
        model.fit_conductance(overdrive, np.zeros_like(overdrive))
    with pytest.raises(measure.MeasureError):
        model.fit_conductance(overdrive, np.full_like(overdrive, np.nan))


# OTA input and output

def test_capacitance_from_admittance():
    frequency = np.logspace(4, 9, 200)
    admittance = 1e-4 + 2j * math.pi * frequency * 4.7e-12
    assert model.fit_capacitance(frequency, admittance) == pytest.approx(4.7e-12, rel=1e-6)


def test_limit_fit_recovers_swings_and_sharpness():
    differential = np.linspace(-0.02, 0.02, 2001)
    half = 38.0 * differential / 2
    up, down, sharpness, cm_gain = 0.16, 0.29, 2.7, 13.0
    positive, negative = model.limited(half, up, down, sharpness), model.limited(-half, up, down, sharpness)
    common = 0.3 + (positive + negative) / 2 / (1 + cm_gain)
    offset, gain, fitted_up, fitted_down, fitted_sharpness, error = model.fit_limits(
        differential, common + positive - (positive + negative) / 2, common + negative - (positive + negative) / 2, cm_gain)
    assert gain == pytest.approx(38.0, rel=1e-3)
    assert abs(offset) < 1e-6
    # the lower swing is the larger one here, so a swap of the two shows
    assert fitted_up == pytest.approx(up, rel=0.03)
    assert fitted_down == pytest.approx(down, rel=0.03)
    assert fitted_sharpness == pytest.approx(sharpness, rel=0.05)


def test_cmfb_fit_from_a_single_pole_loop():
    frequency = np.logspace(4, 9, 400)
    loop_gain, pole = 12.0, 2e6
    loop = loop_gain / (1 + 1j * frequency / pole)
    gain, fitted_pole = model.fit_cmfb(frequency, loop / (1 + loop))
    assert gain == pytest.approx(loop_gain, rel=1e-3)
    assert fitted_pole == pytest.approx(pole, rel=0.02)


# two tones

def cubic(time, iip3_dbm, lead_deg=0.0):
    return records.cubic(time, iip3_dbm, TONE_V, GAIN, lead_deg)


def write_twotone(folder, in_phase, quadrature):
    time = np.arange(90e-9, 1.15e-6 + STEP / 2, STEP)
    i_value, q_value = in_phase(time), quadrature(time)
    columns = [0.3 + i_value / 2, 0.3 - i_value / 2, 0.3 + q_value / 2, 0.3 - q_value / 2]
    write_record(os.path.join(folder, "twotone.dat"), COLUMNS, time, columns)


@pytest.mark.parametrize("iip3_dbm", [3.1, 8.4, 15.9])
def test_model_iip3_of_a_known_cubic(tmp_path, iip3_dbm):
    write_twotone(tmp_path, lambda time: cubic(time, iip3_dbm), lambda time: cubic(time, iip3_dbm, 90.0))
    assert model.model_iip3(str(tmp_path)) == pytest.approx(iip3_dbm, abs=0.1)


def test_model_iip3_takes_the_worse_channel(tmp_path):
    write_twotone(tmp_path, lambda time: cubic(time, 12.0), lambda time: cubic(time, 9.0, 90.0))
    assert model.model_iip3(str(tmp_path)) == pytest.approx(9.0, abs=0.1)
    write_twotone(tmp_path, lambda time: cubic(time, 9.0), lambda time: cubic(time, 12.0, 90.0))
    assert model.model_iip3(str(tmp_path)) == pytest.approx(9.0, abs=0.1)


def test_model_iip3_refuses_a_record_that_moves(tmp_path):
    def growing(time):
        return cubic(time, 10.0) * (1 + 0.3 * (1 - np.exp(-time / 300e-9)))
    write_twotone(tmp_path, growing, lambda time: cubic(time, 10.0, 90.0))
    with pytest.raises(measure.MeasureError):
        model.model_iip3(str(tmp_path))


def test_model_iip3_refuses_a_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.model_iip3(str(tmp_path))


# block-run files and the recorded IIP3

def write_op(folder, text):
    with open(os.path.join(folder, "op.txt"), "w") as handle:
        handle.write(text)


OP = """v(in_p) = 2.027e-01
v(in_n) = 2.027e-01
v(out_p) = 2.994e-01
v(out_n) = 2.994e-01
i(vdrive_p) = -2.271e-04
i(vdrive_n) = -2.271e-04
"""


def test_operating_point_is_read(tmp_path):
    write_op(tmp_path, OP)
    values = model.read_op(str(tmp_path))
    assert values["v(in_p)"] == pytest.approx(0.2027)
    assert values["i(vdrive_n)"] == pytest.approx(-2.271e-4)


@pytest.mark.parametrize("text", [None, "", OP.replace("2.994e-01\ni(vdrive_p)", "2.9x4e-01\ni(vdrive_p)"),
                                  "\n".join(OP.splitlines()[:-1])])
def test_operating_point_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        write_op(tmp_path, text)
    with pytest.raises(measure.MeasureError):
        model.read_op(str(tmp_path))


def test_garbled_switch_sweep_fails(tmp_path):
    path = os.path.join(tmp_path, "switch.dat")
    with open(path, "w") as handle:
        handle.write(" v-sweep v(xcore.g_ip) i(vx_ip)\n 0.0 0.0 1e-9\n 5e-3 oops 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(xcore.g_ip)", "i(vx_ip)"])


def test_recorded_iip3(tmp_path):
    path = os.path.join(tmp_path, "record.txt")
    with open(path, "w") as handle:
        handle.write("# a comment line\ntt 15.9\nss_hot 8.4\n")
    assert model.recorded_iip3(path, "ss_hot") == 8.4
    with pytest.raises(measure.MeasureError):
        model.recorded_iip3(path, "ff_cold")
    with pytest.raises(measure.MeasureError):
        model.recorded_iip3(os.path.join(tmp_path, "none.txt"), "tt")
    with open(path, "w") as handle:
        handle.write("tt fifteen\n")
    with pytest.raises(measure.MeasureError):
        model.recorded_iip3(path, "tt")


def test_committed_record_holds_every_corner():
    root = os.path.join(os.path.dirname(__file__), "..")
    for corner, value in [("tt", 15.9), ("ss_hot", 8.4), ("ss_cold", 7.4), ("ff_cold", 15.0)]:
        assert model.recorded_iip3(os.path.join(root, model.RECORD), corner) == value


# gate replay

def test_gate_harmonics_of_a_known_wave():
    period = 1 / model.LO
    time = np.linspace(0, period, 401)
    value = 0.6 + 0.4 * np.cos(2 * np.pi * time / period) - 0.1 * np.sin(6 * np.pi * time / period)
    mean, cosine, sine = model.harmonics(value)
    assert mean == pytest.approx(0.6, abs=1e-9)
    assert cosine[0] == pytest.approx(0.4, abs=1e-9)
    assert sine[2] == pytest.approx(-0.1, abs=1e-9)
    assert abs(sine[0]) < 1e-9 and abs(cosine[2]) < 1e-9


def test_gate_replay_rebuilds_a_pulse():
    period = 1 / model.LO
    time = np.linspace(0, period, 401)
    edge = 30e-12
    value = np.clip(np.minimum((time - 0.1 * period) / edge, (0.35 * period - time) / edge), 0, 1) * 1.2
    mean, cosine, sine = model.harmonics(value)
    order = np.arange(1, cosine.size + 1)
    phase = 2 * np.pi * np.outer(time, order) / period
    rebuilt = mean + (np.cos(phase) * cosine + np.sin(phase) * sine).sum(axis=1)
    assert model.high_level(rebuilt) == pytest.approx(model.high_level(value), abs=5e-3)
    assert np.max(np.abs(rebuilt - value)) < 0.05


def test_gate_harmonics_need_enough_samples():
    with pytest.raises(measure.MeasureError):
        model.harmonics(np.zeros(20))
