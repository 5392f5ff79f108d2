import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import measure  # noqa: E402
import twotone  # noqa: E402
from records import write_record  # noqa: E402
import records  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import record  # noqa: E402

LEVELS = (-25.0, -19.0)
GAIN = 3.2
STEP = 0.1e-9
COLUMNS = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


def tone_v(level):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))


TONE_V = tone_v(LEVELS[0])


def cubic(level, iip3_dbm, lead_deg=0.0):
    return lambda time: records.cubic(time, iip3_dbm, tone_v(level), GAIN, lead_deg)


def products(tone_mv, low_uv, high_uv, lead_deg=0.0, extra=()):
    """Two output tones and two products of chosen amplitudes, and any (MHz, uV) extra lines."""
    def value(time):
        shift = math.radians(lead_deg)
        result = 1e-3 * tone_mv * (np.cos(2 * math.pi * 3e6 * time + shift) + np.cos(2 * math.pi * 5e6 * time + shift))
        result += 1e-6 * low_uv * np.cos(2 * math.pi * 1e6 * time + shift)
        result += 1e-6 * high_uv * np.cos(2 * math.pi * 7e6 * time + shift)
        for megahertz, microvolts in extra:
            result += 1e-6 * microvolts * np.cos(2 * math.pi * megahertz * 1e6 * time)
        return result
    return value


def scaled(level, tone_mv, low_uv, high_uv, slope=3.0, lead_deg=0.0):
    """Products that grow by slope dB a dB from the first level, tones by 1 dB a dB."""
    step = level - LEVELS[0]
    tone = tone_mv * 10 ** (step / 20)
    growth = 10 ** (slope * step / 20)
    return products(tone, low_uv * growth, high_uv * growth, lead_deg)


def default_log(levels=LEVELS):
    return "".join(f"tone_dbm = {level:.5e}\ntone_mv = {1e3 * tone_v(level):.6e}\n" for level in levels)


def write_run(folder, signals, log=None, stop=1.15e-6):
    """signals: for each level, the I and Q differential outputs as functions of time."""
    time = np.arange(90e-9, stop + STEP / 2, STEP)
    for level, (in_phase, quadrature) in signals.items():
        i_value, q_value = in_phase(time), quadrature(time)
        columns = [0.3 + i_value / 2, 0.3 - i_value / 2, 0.3 + q_value / 2, 0.3 - q_value / 2]
        write_record(os.path.join(folder, twotone.record_name(level)), COLUMNS, time, columns)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(default_log() if log is None else log)


def both_levels(make):
    """The same construction at both levels, Q leading I by 90 deg."""
    return {level: (make(level, 0.0), make(level, 90.0)) for level in LEVELS}


def values(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result.setdefault(name, []).append(float(value))
    return result


# the source level

def test_available_power_of_the_bench_tone():
    assert abs(TONE_V - 0.035566) < 1e-6
    assert abs(measure.available_dbm(0.035566, 50.0) - LEVELS[0]) < 1e-3
    # twice the amplitude is 6 dB more, a fourfold source resistance 6 dB less
    assert abs(measure.available_dbm(0.071131, 50.0) - (LEVELS[0] + 6.0206)) < 1e-3
    assert abs(measure.available_dbm(0.035566, 200.0) - (LEVELS[0] - 6.0206)) < 1e-3


def test_intercept_from_amplitudes():
    assert abs(measure.intercept_dbm(-25.0, 0.1, 1e-4) - 5.0) < 1e-9
    assert abs(measure.intercept_dbm(-25.0, 0.1, 2e-4) - (5.0 - 3.0103)) < 1e-4
    with pytest.raises(measure.MeasureError):
        measure.intercept_dbm(-25.0, 0.1, 0.0)


# known intercepts

@pytest.mark.parametrize("iip3_dbm", [2.3, 7.6, 13.3])
def test_cubic_recovers_its_intercept(tmp_path, capsys, iip3_dbm):
    write_run(tmp_path, both_levels(lambda level, lead: cubic(level, iip3_dbm, lead)))
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    assert result["tone_dbm"] == pytest.approx(list(LEVELS), abs=1e-3)
    for name in ["iip3_i_dbm", "iip3_q_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_level_dbm"]:
        assert result[name] == pytest.approx([iip3_dbm, iip3_dbm], abs=0.1)
    for name in ["slope_i_1mhz", "slope_i_7mhz", "slope_q_1mhz", "slope_q_7mhz"]:
        assert result[name][0] == pytest.approx(3.0, abs=0.05)
    assert result["iip3_bound"] == [0.0]
    assert result["iip3_dbm"][0] == pytest.approx(iip3_dbm, abs=0.1)
    # each product of a cubic is GAIN A^3 / A_ip3^2, in uV
    product = 1e6 * GAIN * TONE_V ** 3 / records.ip3_amplitude(iip3_dbm) ** 2
    assert result["i_im3_1mhz_uv"][0] == pytest.approx(product, rel=0.01)
    assert result["q_im3_7mhz_uv"][0] == pytest.approx(product, rel=0.01)
    assert result["i_im3_1mhz_uv"][1] == pytest.approx(product * 8, rel=0.01)
    assert result["i_3mhz_mv"][0] == pytest.approx(1e3 * GAIN * TONE_V, rel=0.01)


def test_double_product_reads_3_db_lower(tmp_path, capsys):
    signals = {level: (scaled(level, 100.0, 50.0, 50.0), scaled(level, 100.0, 100.0, 100.0, lead_deg=90.0))
               for level in LEVELS}
    write_run(tmp_path, signals)
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    expected = LEVELS[0] + 10 * math.log10(0.1 / 50e-6)
    assert result["iip3_i_dbm"][0] == pytest.approx(expected, abs=0.01)
    assert result["iip3_q_dbm"][0] == pytest.approx(expected - 3.0103, abs=0.01)
    assert result["iip3_dbm"][0] == pytest.approx(expected - 3.0103, abs=0.01)


# the slope and the bound

@pytest.mark.parametrize("slope, bound", [(3.0, False), (2.6, False), (3.4, False), (2.0, True), (4.0, True)])
def test_slope_read_and_judged(tmp_path, capsys, slope, bound):
    write_run(tmp_path, both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 80.0, slope, lead)))
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    for name in ["slope_i_1mhz", "slope_i_7mhz", "slope_q_1mhz", "slope_q_7mhz"]:
        assert result[name][0] == pytest.approx(slope, abs=0.01)
    first = LEVELS[0] + 10 * math.log10(0.1 / 80e-6)
    # the tones grow 6 dB and the products 6 slope dB, so the second level reads 3 (3 - slope) dB off
    second = first + (LEVELS[1] - LEVELS[0]) * (3.0 - slope) / 2
    assert result["iip3_level_dbm"] == pytest.approx([first, second], abs=0.01)
    assert result["iip3_bound"] == [1.0 if bound else 0.0]
    assert result["iip3_dbm"][0] == pytest.approx(min(first, second) if bound else first, abs=0.01)


def test_one_slope_off_makes_a_bound(tmp_path, capsys):
    signals = {level: (scaled(level, 100.0, 50.0, 50.0), scaled(level, 100.0, 50.0, 50.0, 3.0, 90.0))
               for level in LEVELS}
    signals[LEVELS[1]] = (scaled(LEVELS[1], 100.0, 50.0, 50.0),
                          products(200.0, 50.0 * 8, 50.0 * 1.2, 90.0))
    write_run(tmp_path, signals)
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    assert result["slope_q_7mhz"][0] == pytest.approx(20 * math.log10(1.2) / 6, abs=0.01)
    assert result["iip3_bound"] == [1.0]


@pytest.mark.parametrize("levels, slopes, expected", [
    ([10.0, 12.0], [3.0, 3.1], (10.0, False)),
    ([12.0, 10.0], [3.0, 3.1], (12.0, False)),
    ([10.0, 12.0], [3.0, 1.9], (10.0, True)),
    ([12.0, 10.0], [3.6, 3.0], (10.0, True)),
])
def test_verdict_either_order(levels, slopes, expected):
    assert twotone.verdict(levels, slopes) == expected


def test_slope_of_known_growth():
    assert twotone.slope(1.0, 10 ** (18 / 20), -25.0, -19.0) == pytest.approx(3.0)
    assert twotone.slope(2.0, 1.0, -25.0, -19.0) == pytest.approx(-20 * math.log10(2) / 6)
    with pytest.raises(measure.MeasureError):
        twotone.slope(0.0, 1.0, -25.0, -19.0)
    with pytest.raises(measure.MeasureError):
        twotone.slope(1.0, 2.0, -19.0, -25.0)


# the record's floor

def decaying_bin(amplitude, tau, frequency, start, stop, begin=90e-9):
    """Complex DFT bin of amplitude exp(-(t - begin) / tau) over start to stop, worked out by hand."""
    alpha = 1 / tau + 2j * math.pi * frequency
    def primitive(time):
        return -cmath.exp(begin / tau - alpha * time) / alpha
    return 2 * amplitude * (primitive(stop) - primitive(start)) / (stop - start)


def test_floor_is_what_moves_between_windows(tmp_path, capsys):
    amplitude, tau = 20e-6, 300e-9

    def with_tail(level, lead):
        clean = scaled(level, 100.0, 100.0, 120.0, 3.0, lead)
        return lambda time: clean(time) + amplitude * np.exp(-(time - 90e-9) / tau)
    write_run(tmp_path, both_levels(with_tail))
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    start, stop, shift = twotone.SETTLE, twotone.SETTLE + twotone.WINDOW, twotone.SHIFT
    for frequency, name in ((1e6, "floor_1mhz_uv"), (7e6, "floor_7mhz_uv")):
        expected = 1e6 * abs(decaying_bin(amplitude, tau, frequency, start, stop)
                             - decaying_bin(amplitude, tau, frequency, start - shift, stop - shift))
        assert expected > 0.2
        assert result[f"i_{name}"] == pytest.approx([expected, expected], rel=0.02)
        assert result[f"q_{name}"] == pytest.approx([expected, expected], rel=0.02)


def test_periodic_record_has_no_floor(tmp_path, capsys):
    write_run(tmp_path, both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 60.0, 3.0, lead)))
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    assert max(result["i_floor_1mhz_uv"] + result["q_floor_7mhz_uv"]) < 0.01


# A product this close to the floor moves between the windows, so the settling check stops it first.
@pytest.mark.parametrize("low_uv, high_uv", [(4.0, 200.0), (200.0, 4.0)])
def test_product_near_the_floor_fails(tmp_path, low_uv, high_uv):
    amplitude, tau = 6e-6, 300e-9

    def with_tail(level, lead):
        clean = scaled(level, 100.0, low_uv, high_uv, 3.0, lead)
        return lambda time: clean(time) + amplitude * np.exp(-(time - 90e-9) / tau)
    write_run(tmp_path, both_levels(with_tail))
    with pytest.raises(measure.MeasureError, match="not settled"):
        twotone.main(str(tmp_path))


def test_floor_check_either_product():
    quiet = ([0.1, 0.1], [50e-6, 50e-6], [0.1e-6, 0.1e-6], [10.0, 10.0])
    twotone.check_floor(-25.0, {"i": quiet})
    for index in range(2):
        products = [50e-6, 50e-6]
        products[index] = 0.5e-6
        with pytest.raises(measure.MeasureError, match="floor"):
            twotone.check_floor(-25.0, {"i": quiet, "q": ([0.1, 0.1], products, [0.1e-6, 0.1e-6], [10.0, 10.0])})


# worst of the two products, and of I and Q

@pytest.mark.parametrize("low_uv, high_uv", [(120.0, 40.0), (40.0, 120.0)])
def test_worst_product_either_order(tmp_path, capsys, low_uv, high_uv):
    write_run(tmp_path, both_levels(lambda level, lead: scaled(level, 100.0, low_uv, high_uv, 3.0, lead)))
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    assert result["iip3_low_dbm"][0] == pytest.approx(LEVELS[0] + 10 * math.log10(0.1 / (1e-6 * low_uv)), abs=0.01)
    assert result["iip3_high_dbm"][0] == pytest.approx(LEVELS[0] + 10 * math.log10(0.1 / (1e-6 * high_uv)), abs=0.01)
    assert result["iip3_dbm"][0] == pytest.approx(LEVELS[0] + 10 * math.log10(0.1 / 120e-6), abs=0.01)
    assert result["i_im3_1mhz_uv"][0] == pytest.approx(low_uv, abs=0.1)
    assert result["i_im3_7mhz_uv"][0] == pytest.approx(high_uv, abs=0.1)


@pytest.mark.parametrize("i_uv, q_uv", [(30.0, 90.0), (90.0, 30.0)])
def test_worst_channel_either_order(tmp_path, capsys, i_uv, q_uv):
    signals = {level: (scaled(level, 100.0, i_uv, i_uv), scaled(level, 100.0, q_uv, q_uv, lead_deg=90.0))
               for level in LEVELS}
    write_run(tmp_path, signals)
    twotone.main(str(tmp_path))
    result = values(capsys.readouterr().out)
    assert result["iip3_i_dbm"][0] == pytest.approx(LEVELS[0] + 10 * math.log10(0.1 / (1e-6 * i_uv)), abs=0.01)
    assert result["iip3_q_dbm"][0] == pytest.approx(LEVELS[0] + 10 * math.log10(0.1 / (1e-6 * q_uv)), abs=0.01)
    assert result["iip3_dbm"][0] == pytest.approx(LEVELS[0] + 10 * math.log10(0.1 / 90e-6), abs=0.01)


# records that must fail

def test_missing_tone_fails(tmp_path):
    def one_tone(time):
        return 0.1 * np.cos(2 * math.pi * 3e6 * time) + 50e-6 * np.cos(2 * math.pi * 1e6 * time)
    signals = both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 50.0, 3.0, lead))
    signals[LEVELS[1]] = (one_tone, signals[LEVELS[1]][1])
    write_run(tmp_path, signals)
    with pytest.raises(measure.MeasureError, match="missing"):
        twotone.main(str(tmp_path))


def test_unsettled_record_fails(tmp_path):
    def ringing(time):
        return scaled(LEVELS[0], 100.0, 50.0, 50.0)(time) + 2e-3 * np.exp(-time / 40e-9) * np.sin(2 * math.pi * 1.3e6 * time)
    signals = both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 50.0, 3.0, lead))
    signals[LEVELS[0]] = (ringing, signals[LEVELS[0]][1])
    write_run(tmp_path, signals)
    with pytest.raises(measure.MeasureError, match="not settled"):
        twotone.main(str(tmp_path))


def test_short_record_fails(tmp_path):
    write_run(tmp_path, both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 50.0, 3.0, lead)), stop=1.0e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        twotone.main(str(tmp_path))


def test_missing_level_record_fails(tmp_path):
    signals = both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 50.0, 3.0, lead))
    del signals[LEVELS[1]]
    write_run(tmp_path, signals)
    with pytest.raises(measure.MeasureError, match="missing"):
        twotone.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 50.0, 3.0, lead)))
    with open(tmp_path / twotone.record_name(LEVELS[1]), "a") as handle:
        handle.write(" 1.2e-06 0.3 0.3 0.3\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        twotone.main(str(tmp_path))


@pytest.mark.parametrize("log, message", [
    ("tone_dbm = -2.5e+01\ntone_mv = 3.5565588201e+01\n", "two of each"),
    ("tone_dbm = -2.5e+01\ntone_dbm = -1.9e+01\ntone_mv = 3.5565588201e+01\n", "two of each"),
    ("tone_dbm = -2.5e+01\ntone_mv = 3.5565588201e+01\ntone_dbm = -1.9e+01\ntone_mv = abc\n", "not a number"),
    # the levels in the wrong order
    ("tone_dbm = -1.9e+01\ntone_mv = 7.096268e+01\ntone_dbm = -2.5e+01\ntone_mv = 3.5565588201e+01\n", "do not rise"),
    # the amplitude in dBV put where the deck's power belongs
    ("tone_dbm = -2.898e+01\ntone_mv = 3.5565588201e+01\ntone_dbm = -1.9e+01\ntone_mv = 7.096268e+01\n", "the deck set"),
    (default_log() + "Note: Transient op started\n", "transient"),
])
def test_bad_log_fails(tmp_path, log, message):
    write_run(tmp_path, both_levels(lambda level, lead: scaled(level, 100.0, 50.0, 50.0, 3.0, lead)), log=log)
    with pytest.raises(measure.MeasureError, match=message):
        twotone.main(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        twotone.main(str(tmp_path))


# the make target's table and record

LEVEL_TEXT = {
    "tone_dbm": (-25.0, -19.0), "i_3mhz_mv": (114.2, 227.9), "i_5mhz_mv": (113.9, 227.3),
    "i_im3_1mhz_uv": (0.38, 6.1), "i_im3_7mhz_uv": (2.1, 16.4), "i_floor_1mhz_uv": (0.012, 0.015),
    "i_floor_7mhz_uv": (0.02, 0.03), "q_3mhz_mv": (114.0, 227.5), "q_5mhz_mv": (113.7, 227.0),
    "q_im3_1mhz_uv": (0.41, 6.3), "q_im3_7mhz_uv": (2.2, 16.9), "q_floor_1mhz_uv": (0.011, 0.016),
    "q_floor_7mhz_uv": (0.021, 0.032), "iip3_level_dbm": (15.94, 12.1),
}
SLOPE_TEXT = {"slope_i_1mhz": 4.04, "slope_i_7mhz": 3.01, "slope_q_1mhz": 3.98, "slope_q_7mhz": 3.03}


def post_text(bound=1.0, iip3=12.1, drop=None):
    lines = ["settling_db = 0.01"]
    for index in range(2):
        lines += [f"{name} = {pair[index]}" for name, pair in LEVEL_TEXT.items() if name != drop]
    lines += [f"{name} = {value}" for name, value in SLOPE_TEXT.items() if name != drop]
    lines += [f"iip3_bound = {bound}", f"iip3_dbm = {iip3}"]
    return "\n".join(lines) + "\n"


def write_post(build, corner, text):
    folder = os.path.join(build, f"twotone_{corner}", "spec", "twotone", corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(text)


def test_twotone_table(tmp_path, capsys):
    write_post(str(tmp_path), "tt", post_text())
    assert corners.main(["twotone", str(tmp_path), "tt"]) == 0
    row = capsys.readouterr().out.splitlines()[2]
    assert row == ("| tt | -25.0 / -19.0 | 0.38 / 2.10 ; 6.10 / 16.40 | 0.012 / 0.020 ; 0.015 / 0.030 "
                   "| 0.41 / 2.20 ; 6.30 / 16.90 | 0.011 / 0.021 ; 0.016 / 0.032 | 4.04 / 3.01 / 3.98 / 3.03 "
                   "| +15.94 / +12.10 | +12.10 | bound |")


@pytest.mark.parametrize("drop", ["iip3_level_dbm", "slope_q_7mhz", "everything"])
def test_twotone_table_missing_figures_fail(tmp_path, capsys, drop):
    if drop != "everything":
        write_post(str(tmp_path), "tt", post_text(drop=drop))
    assert corners.main(["twotone", str(tmp_path), "tt"]) == 1
    assert "| tt | failed:" in capsys.readouterr().out


def test_twotone_table_garbled_bound_fails(tmp_path, capsys):
    write_post(str(tmp_path), "tt", post_text(bound=0.5))
    assert corners.main(["twotone", str(tmp_path), "tt"]) == 1


def test_record_written_with_each_kind(tmp_path):
    write_post(str(tmp_path), "tt", post_text(bound=1.0, iip3=12.1))
    write_post(str(tmp_path), "ss_hot", post_text(bound=0.0, iip3=8.43))
    path = str(tmp_path / "record.txt")
    assert corners.main(["twotone", str(tmp_path), "tt", "ss_hot", "--record", path]) == 0
    digest, rows = record.read(path)
    assert rows == {"tt": (15.94, "bound", 12.1), "ss_hot": (15.94, "figure", 8.43)}
    assert digest == record.digest()
    with open(path) as handle:
        assert "make twotone (benches/corners.py)" in handle.readline()


def test_record_needs_the_specified_level(tmp_path):
    write_post(str(tmp_path), "tt", post_text().replace("tone_dbm = -25", "tone_dbm = -28"))
    path = tmp_path / "record.txt"
    assert corners.main(["twotone", str(tmp_path), "tt", "--record", str(path)]) == 1
    assert not path.exists()


@pytest.mark.parametrize("failed", ["tt", "ss_hot"])
def test_record_not_written_when_a_corner_failed(tmp_path, failed):
    for corner in ("tt", "ss_hot"):
        text = "twotone: not settled: tones move by 0.0200 dB\n" if corner == failed else post_text()
        write_post(str(tmp_path), corner, text)
    path = tmp_path / "record.txt"
    path.write_text("earlier record\n")
    assert corners.main(["twotone", str(tmp_path), "tt", "ss_hot", "--record", str(path)]) == 1
    assert path.read_text() == "earlier record\n"


def test_record_usage(tmp_path):
    assert corners.main(["twotone", str(tmp_path), "tt", "--record"]) == 2
    assert corners.main(["droop", str(tmp_path), "tt", "--record", str(tmp_path / "record.txt")]) == 2
