import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import measure  # noqa: E402
import twotone  # noqa: E402
from records import figures, write_record  # noqa: E402
import records  # noqa: E402

TONE_DBM = -25.0
TONE_V = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))
GAIN = 3.2
STEP = 0.1e-9
COLUMNS = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


def cubic(time, iip3_dbm, lead_deg=0.0):
    return records.cubic(time, iip3_dbm, TONE_V, GAIN, lead_deg)


def products(time, tone_mv, low_uv, high_uv, lead_deg=0.0):
    """Two output tones and two products of chosen amplitudes."""
    shift = math.radians(lead_deg)
    value = 1e-3 * tone_mv * (np.cos(2 * math.pi * 3e6 * time + shift) + np.cos(2 * math.pi * 5e6 * time + shift))
    value += 1e-6 * low_uv * np.cos(2 * math.pi * 1e6 * time + shift)
    value += 1e-6 * high_uv * np.cos(2 * math.pi * 7e6 * time + shift)
    return value


def write_run(folder, in_phase, quadrature, log=None, stop=1.15e-6):
    time = np.arange(90e-9, stop + STEP / 2, STEP)
    i_value, q_value = in_phase(time), quadrature(time)
    columns = [0.3 + i_value / 2, 0.3 - i_value / 2, 0.3 + q_value / 2, 0.3 - q_value / 2]
    write_record(os.path.join(folder, "twotone.dat"), COLUMNS, time, columns)
    if log is None:
        log = f"tone_dbm = {TONE_DBM:.9e}\ntone_mv = {1e3 * TONE_V:.10e}\nNo. of Data Rows : {time.size}\n"
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


# the source level

def test_available_power_of_the_bench_tone():
    assert abs(TONE_V - 0.035566) < 1e-6
    assert abs(measure.available_dbm(0.035566, 50.0) - TONE_DBM) < 1e-3
    # twice the amplitude is 6 dB more, a fourfold source resistance 6 dB less
    assert abs(measure.available_dbm(0.071131, 50.0) - (TONE_DBM + 6.0206)) < 1e-3
    assert abs(measure.available_dbm(0.035566, 200.0) - (TONE_DBM - 6.0206)) < 1e-3


def test_intercept_from_amplitudes():
    assert abs(measure.intercept_dbm(-25.0, 0.1, 1e-4) - 5.0) < 1e-9
    assert abs(measure.intercept_dbm(-25.0, 0.1, 2e-4) - (5.0 - 3.0103)) < 1e-4
    with pytest.raises(measure.MeasureError):
        measure.intercept_dbm(-25.0, 0.1, 0.0)


# known intercepts

@pytest.mark.parametrize("iip3_dbm", [2.3, 7.6, 13.3])
def test_cubic_recovers_its_intercept(tmp_path, capsys, iip3_dbm):
    write_run(tmp_path, lambda time: cubic(time, iip3_dbm), lambda time: cubic(time, iip3_dbm, 90.0))
    twotone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["tone_dbm"] == pytest.approx(TONE_DBM, abs=1e-3)
    for name in ["iip3_i_dbm", "iip3_q_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"]:
        assert result[name] == pytest.approx(iip3_dbm, abs=0.1)
    # each product of a cubic is GAIN A^3 / A_ip3^2, in uV
    product = 1e6 * GAIN * TONE_V ** 3 / records.ip3_amplitude(iip3_dbm) ** 2
    assert result["i_im3_1mhz_uv"] == pytest.approx(product, rel=0.01)
    assert result["q_im3_7mhz_uv"] == pytest.approx(product, rel=0.01)
    assert result["i_3mhz_mv"] == pytest.approx(1e3 * GAIN * TONE_V, rel=0.01)


def test_double_product_reads_3_db_lower(tmp_path, capsys):
    write_run(tmp_path, lambda time: products(time, 100.0, 50.0, 50.0), lambda time: products(time, 100.0, 100.0, 100.0, 90.0))
    twotone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    expected = TONE_DBM + 10 * math.log10(0.1 / 50e-6)
    assert result["iip3_i_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["iip3_q_dbm"] == pytest.approx(expected - 3.0103, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(expected - 3.0103, abs=0.01)


# worst of the two products, and of I and Q

@pytest.mark.parametrize("low_uv, high_uv", [(120.0, 40.0), (40.0, 120.0)])
def test_worst_product_either_order(tmp_path, capsys, low_uv, high_uv):
    write_run(tmp_path, lambda time: products(time, 100.0, low_uv, high_uv), lambda time: products(time, 100.0, low_uv, high_uv, 90.0))
    twotone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["iip3_low_dbm"] == pytest.approx(TONE_DBM + 10 * math.log10(0.1 / (1e-6 * low_uv)), abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(TONE_DBM + 10 * math.log10(0.1 / (1e-6 * high_uv)), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(TONE_DBM + 10 * math.log10(0.1 / 120e-6), abs=0.01)
    assert result["i_im3_1mhz_uv"] == pytest.approx(low_uv, abs=0.1)
    assert result["i_im3_7mhz_uv"] == pytest.approx(high_uv, abs=0.1)


@pytest.mark.parametrize("i_uv, q_uv", [(30.0, 90.0), (90.0, 30.0)])
def test_worst_channel_either_order(tmp_path, capsys, i_uv, q_uv):
    write_run(tmp_path, lambda time: products(time, 100.0, i_uv, i_uv), lambda time: products(time, 100.0, q_uv, q_uv, 90.0))
    twotone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["iip3_i_dbm"] == pytest.approx(TONE_DBM + 10 * math.log10(0.1 / (1e-6 * i_uv)), abs=0.01)
    assert result["iip3_q_dbm"] == pytest.approx(TONE_DBM + 10 * math.log10(0.1 / (1e-6 * q_uv)), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(TONE_DBM + 10 * math.log10(0.1 / 90e-6), abs=0.01)


def test_lower_tone_level_is_taken_from_the_deck(tmp_path, capsys):
    level = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-3.1))
    log = f"tone_dbm = -3.100000000e+01\ntone_mv = {1e3 * level:.10e}\n"
    write_run(tmp_path, lambda time: products(time, 50.0, 10.0, 10.0), lambda time: products(time, 50.0, 10.0, 10.0, 90.0), log=log)
    twotone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["tone_dbm"] == pytest.approx(-31.0, abs=1e-3)
    assert result["iip3_dbm"] == pytest.approx(-31.0 + 10 * math.log10(0.05 / 10e-6), abs=0.01)


# records that must fail

def test_missing_tone_fails(tmp_path):
    def one_tone(time):
        return 0.1 * np.cos(2 * math.pi * 3e6 * time) + 50e-6 * np.cos(2 * math.pi * 1e6 * time)
    write_run(tmp_path, one_tone, lambda time: products(time, 100.0, 50.0, 50.0, 90.0))
    with pytest.raises(measure.MeasureError, match="missing"):
        twotone.main(str(tmp_path))


def test_unsettled_record_fails(tmp_path):
    def ringing(time):
        return products(time, 100.0, 50.0, 50.0) + 2e-3 * np.exp(-time / 40e-9) * np.sin(2 * math.pi * 1.3e6 * time)
    write_run(tmp_path, ringing, lambda time: products(time, 100.0, 50.0, 50.0, 90.0))
    with pytest.raises(measure.MeasureError, match="not settled"):
        twotone.main(str(tmp_path))


def test_short_record_fails(tmp_path):
    write_run(tmp_path, lambda time: products(time, 100.0, 50.0, 50.0), lambda time: products(time, 100.0, 50.0, 50.0, 90.0), stop=1.0e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        twotone.main(str(tmp_path))


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(f"tone_dbm = {TONE_DBM}\ntone_mv = {1e3 * TONE_V}\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        twotone.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, lambda time: products(time, 100.0, 50.0, 50.0), lambda time: products(time, 100.0, 50.0, 50.0, 90.0))
    with open(tmp_path / "twotone.dat", "a") as handle:
        handle.write(" 1.2e-06 0.3 0.3 0.3\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        twotone.main(str(tmp_path))


@pytest.mark.parametrize("log, message", [
    ("tone_dbm = -2.5e+01\n", "no tone_mv"),
    ("tone_mv = 3.5565588201e+01\n", "no tone_dbm"),
    ("tone_dbm = -2.5e+01\ntone_mv = abc\n", "not a number"),
    # the amplitude in dBV put where the deck's power belongs
    ("tone_dbm = -2.898e+01\ntone_mv = 3.5565588201e+01\n", "the deck set"),
    ("tone_dbm = -2.5e+01\ntone_mv = 3.5565588201e+01\nNote: Transient op started\n", "transient"),
])
def test_bad_log_fails(tmp_path, log, message):
    write_run(tmp_path, lambda time: products(time, 100.0, 50.0, 50.0), lambda time: products(time, 100.0, 50.0, 50.0, 90.0), log=log)
    with pytest.raises(measure.MeasureError, match=message):
        twotone.main(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        twotone.main(str(tmp_path))


# the make target's table

TABLE_FIGURES = {
    "tone_dbm": -25.0, "i_3mhz_mv": 114.2, "i_5mhz_mv": 113.9, "i_im3_1mhz_uv": 159.0, "i_im3_7mhz_uv": 236.0,
    "q_3mhz_mv": 114.0, "q_5mhz_mv": 113.7, "q_im3_1mhz_uv": 150.0, "q_im3_7mhz_uv": 230.0,
    "iip3_i_dbm": 2.8, "iip3_q_dbm": 2.9, "iip3_low_dbm": 3.6, "iip3_high_dbm": 2.8, "iip3_dbm": 2.8,
}


def write_post(build, corner, figures):
    folder = os.path.join(build, f"twotone_{corner}", "spec", "twotone", corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write("settling_db = 0.01\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_twotone_table(tmp_path, capsys):
    write_post(str(tmp_path), "ss_hot", TABLE_FIGURES)
    assert corners.main(["twotone", str(tmp_path), "ss_hot"]) == 0
    row = capsys.readouterr().out.splitlines()[2]
    assert row == ("| ss_hot | -25.0 | 114.20 / 113.90 | 159.0 / 236.0 | 114.00 / 113.70 | 150.0 / 230.0 "
                   "| +3.60 | +2.80 | +2.80 |")


@pytest.mark.parametrize("drop", [None, "iip3_dbm"])
def test_twotone_table_missing_figures_fail(tmp_path, capsys, drop):
    if drop:
        write_post(str(tmp_path), "tt", {name: value for name, value in TABLE_FIGURES.items() if name != drop})
    assert corners.main(["twotone", str(tmp_path), "tt"]) == 1
    assert "| tt | failed:" in capsys.readouterr().out
