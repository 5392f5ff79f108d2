import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from records import figures, write_record  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import enable  # noqa: E402

STEP = 1e-9
EN = 0.2e-6
READY = 2.2e-6
SETTLED = 1.499e-6 + 10 / 26 * STEP


def step(time, at, level=1.0):
    """A logic level rising over one time step from at."""
    return level * np.clip((time - at) / STEP, 0, 1)


def write_enable(path, offsets, ready=READY, drop=None, lo_early=False, stop=2.6e-6):
    """Outputs falling from vdd after en to 0.3 V plus offsets, which are (before, after, at) in volts."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    falling = 0.9 * np.clip(1 - (time - EN) / 0.1e-6, 0, 1)
    columns = []
    for before, after, at in offsets:
        columns.append(0.3 + falling + np.where(time < at, before, after))
    ready_level = step(time, ready)
    if drop is not None:
        ready_level = ready_level - step(time, drop)
    lo = 1.2 * ready_level * (np.sin(2 * np.pi * 2.4e9 * (time - ready)) > 0)
    if lo_early:
        lo = lo + 0.3 * step(time, ready - 0.5e-6)
    columns += [ready_level, ready_level, lo, lo]
    write_record(path, enable.COLUMNS, time, columns)


@pytest.fixture(autouse=True)
def clean_log(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 2601\n")


def measure_folder(folder, capsys):
    enable.main(str(folder))
    return figures(capsys.readouterr().out)


# the 30 mV output comes inside 20 mV between 1.499 and 1.500 us, at 10/26 of the step
SETTLING = [(0.030, 0.004, 1.4995e-6), (0.0, -0.002, 0.0), (0.0, 0.003, 0.0), (0.0, 0.0, 0.0)]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_known_answer_in_any_order(tmp_path, capsys, order):
    write_enable(tmp_path / "enable.dat", [SETTLING[index] for index in order])
    result = measure_folder(tmp_path, capsys)
    assert result["settle_error_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["settle_margin_ns"] == pytest.approx(1e9 * (READY + STEP / 2 - SETTLED), abs=1e-3)


def test_last_entry_into_the_band_counts(tmp_path, capsys):
    # inside after the fall, 25 mV out from 1.201 to 1.500 us, in again at a fifth of the next step
    offsets = [(0.0, 0.0, 0.0)] * 4
    write_enable(tmp_path / "enable.dat", offsets)
    path = tmp_path / "enable.dat"
    lines = path.read_text().split("\n")
    for index in range(1201, 1501):
        fields = lines[index + 1].split()
        fields[1] = f"{0.325:.12e}"
        lines[index + 1] = " ".join(fields)
    path.write_text("\n".join(lines))
    result = measure_folder(tmp_path, capsys)
    assert result["settle_margin_ns"] == pytest.approx(1e9 * (READY + STEP / 2 - 1.5e-6 - STEP / 5), abs=1e-3)


def test_ready_before_settling_is_negative(tmp_path, capsys):
    write_enable(tmp_path / "enable.dat", SETTLING, ready=1.2e-6)
    result = measure_folder(tmp_path, capsys)
    assert result["settle_error_mv"] == pytest.approx(30.0, abs=1e-6)
    assert result["settle_margin_ns"] == pytest.approx(1e9 * (1.2e-6 + STEP / 2 - SETTLED), abs=1e-3)


def test_ready_falling_edge_does_not_count(tmp_path, capsys):
    # ready drops at 2.4 us, after the 30 mV output has settled
    offsets = [(0.030, 0.004, 2.3e-6)] + SETTLING[1:]
    write_enable(tmp_path / "enable.dat", offsets, ready=2.2e-6, drop=2.4e-6)
    result = measure_folder(tmp_path, capsys)
    assert result["settle_error_mv"] == pytest.approx(30.0, abs=1e-6)
    assert result["settle_margin_ns"] < 0


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "enable.py")], env=environment,
                          capture_output=True, text=True)


def test_ready_missing_fails(tmp_path):
    write_enable(tmp_path / "enable.dat", SETTLING, ready=3e-6)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout


def test_never_settling_fails(tmp_path):
    write_enable(tmp_path / "enable.dat", [(0.030, 0.030, 0.0)] + SETTLING[1:])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_margin_ns" not in result.stdout


def test_lo_before_lo_en_fails(tmp_path):
    write_enable(tmp_path / "enable.dat", SETTLING, lo_early=True)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "enable.dat"
    write_enable(path, SETTLING)
    lines = path.read_text().split("\n")
    lines[600] = lines[600].replace(lines[600].split()[2], "0.3.1")
    path.write_text("\n".join(lines))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout


def test_failed_operating_point_fails(tmp_path):
    write_enable(tmp_path / "enable.dat", SETTLING)
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
