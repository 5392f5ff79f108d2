import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import compression  # noqa: E402
import measure  # noqa: E402
from records import figures, write_record  # noqa: E402

LEVELS = [-40, -30, -20, -14, -12, -10, -8, -6]
SMALL_GAIN_DB = 8.4
KNEE_DBM = -5.0
STEP = 4e-12
COLUMNS = ["v(rf_src)", "v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


def amplitude(level_dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def drop_db(level_dbm, knee_dbm):
    """A smooth compression curve: 1 dB at knee - 5.87 dB, 3 dB at the knee."""
    return 10 * math.log10(1 + 10 ** ((level_dbm - knee_dbm) / 10))


def true_point(knee_dbm):
    return knee_dbm + 10 * math.log10(10 ** 0.1 - 1)


def write_level(folder, level, knee_i, knee_q, source_db=0.0, decay=None, stop=None):
    begin = compression.SETTLE - compression.SHIFT - 5e-9
    if stop is None:
        stop = compression.SETTLE + compression.PERIOD_IF
    time = np.arange(begin, stop + STEP / 2, STEP)
    source = amplitude(level + source_db)
    angle = 2 * math.pi * 20e6 * time
    gain_i = 10 ** ((SMALL_GAIN_DB - drop_db(level, knee_i)) / 20)
    gain_q = 10 ** ((SMALL_GAIN_DB - drop_db(level, knee_q)) / 20)
    differential_i = source * gain_i * np.cos(angle)
    differential_q = source * gain_q * np.cos(angle + math.pi / 2)
    # a large-signal output also carries harmonics of the IF, which the DFT must ignore
    differential_i += 0.05 * source * np.cos(3 * angle)
    if decay is not None:
        differential_i += 0.2 * source * np.exp(-(time - begin) / decay) * np.sin(2 * math.pi * 17e6 * time)
    columns = [source * np.sin(2 * math.pi * compression.RF * time),
               0.3 + differential_i / 2, 0.3 - differential_i / 2,
               0.3 + differential_q / 2, 0.3 - differential_q / 2]
    write_record(os.path.join(folder, compression.record_name(level)), COLUMNS, time, columns, digits=9)


def write_run(folder, levels=LEVELS, knee_i=KNEE_DBM, knee_q=KNEE_DBM, log=None):
    for level in levels:
        write_level(folder, level, knee_i, knee_q)
    if log is None:
        log = "".join(f"tone_dbm = {level}\n" for level in levels)
    (folder / "run.log").write_text(log)


def test_known_curve_gives_its_point(tmp_path, capsys):
    write_run(tmp_path)
    compression.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["small_signal_i_db"] == pytest.approx(SMALL_GAIN_DB, abs=0.01)
    assert result["p1db_dbm"] == pytest.approx(true_point(KNEE_DBM), abs=0.15)
    assert true_point(KNEE_DBM) == pytest.approx(-10.87, abs=0.01)


def test_gain_and_input_per_level(tmp_path, capsys):
    write_run(tmp_path)
    compression.main(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    inputs = [float(line.split(" = ")[1]) for line in lines if line.startswith("input_dbm")]
    gains = [float(line.split(" = ")[1]) for line in lines if line.startswith("gain_q_db")]
    assert inputs == pytest.approx(LEVELS, abs=0.005)
    assert gains == pytest.approx([SMALL_GAIN_DB - drop_db(level, KNEE_DBM) for level in LEVELS], abs=0.005)


def test_interpolation_between_levels():
    point, last = compression.compression_point([-40, -30, -20, -10], [8.0, 8.0, 7.5, 6.5])
    assert (point, last) == (pytest.approx(-15.0), 3)
    point, last = compression.compression_point([-40, -30, -20, -10], [8.0, 8.02, 7.0, 6.0])
    assert (point, last) == (pytest.approx(-20.0), 2)


@pytest.mark.parametrize("knee_i, knee_q", [(-5.0, -8.0), (-8.0, -5.0)])
def test_worst_channel_either_order(tmp_path, capsys, knee_i, knee_q):
    write_run(tmp_path, knee_i=knee_i, knee_q=knee_q)
    compression.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["p1db_dbm"] == pytest.approx(true_point(-8.0), abs=0.15)
    assert result["p1db_i_dbm"] == pytest.approx(true_point(knee_i), abs=0.15)
    assert result["p1db_q_dbm"] == pytest.approx(true_point(knee_q), abs=0.15)


def test_sweep_short_of_1_db_fails(tmp_path):
    write_run(tmp_path, levels=[-40, -30, -20, -16])
    with pytest.raises(measure.MeasureError, match="short of 1 dB"):
        compression.main(str(tmp_path))


def test_no_small_signal_level_fails():
    with pytest.raises(measure.MeasureError, match="small-signal"):
        compression.compression_point([-20, -14, -10], [8.0, 7.8, 6.5])


def test_source_off_its_level_fails(tmp_path):
    write_run(tmp_path)
    write_level(tmp_path, -12, KNEE_DBM, KNEE_DBM, source_db=6.0)
    with pytest.raises(measure.MeasureError, match="holds a source"):
        compression.main(str(tmp_path))


def test_unsettled_level_fails(tmp_path):
    write_run(tmp_path)
    write_level(tmp_path, -10, KNEE_DBM, KNEE_DBM, decay=40e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        compression.main(str(tmp_path))


def test_unsettled_level_past_the_point_draws_only(tmp_path, capsys):
    write_run(tmp_path)
    write_level(tmp_path, -6, KNEE_DBM, KNEE_DBM, decay=40e-9)
    compression.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["p1db_dbm"] == pytest.approx(true_point(KNEE_DBM), abs=0.15)


def test_record_of_the_old_length_fails(tmp_path):
    write_run(tmp_path)
    write_level(tmp_path, -20, KNEE_DBM, KNEE_DBM, stop=105e-9)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        compression.main(str(tmp_path))


def test_missing_level_record_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / compression.record_name(-8))
    with pytest.raises(measure.MeasureError, match="missing"):
        compression.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / compression.record_name(-10)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        compression.main(str(tmp_path))


@pytest.mark.parametrize("log, message", [
    ("tone_dbm = -40\ntone_dbm = -30\ntone_dbm = -20\n", "four or more"),
    ("".join(f"tone_dbm = {level}\n" for level in [-40, -20, -30, -14, -12]), "do not rise"),
    ("tone_dbm = -40\ntone_dbm = minus\n", "not a number"),
    ("", "no tone_dbm"),
])
def test_bad_log_fails(tmp_path, log, message):
    write_run(tmp_path, levels=[-40, -30, -20, -14, -12], log=log)
    with pytest.raises(measure.MeasureError, match=message):
        compression.main(str(tmp_path))


def test_failed_operating_point_fails(tmp_path):
    write_run(tmp_path, log="Transient op finished successfully\n" + "".join(f"tone_dbm = {level}\n" for level in LEVELS))
    with pytest.raises(measure.MeasureError, match="operating point"):
        compression.main(str(tmp_path))
