import itertools
import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import measure  # noqa: E402
import startup  # noqa: E402


def write_run(path, finals, stop=12e-6, extra=None):
    """Outputs that ramp with the supply and settle to finals; extra adds columns."""
    time = np.linspace(0.0, stop, 1201)
    columns = {}
    for name, final in zip(startup.OUTPUTS, finals):
        columns[name] = final * np.clip(time / 10e-6, 0, 1) + 0.02 * np.exp(-time / 0.3e-6)
    columns.update(extra(time) if extra else {})
    lines = [" time " + " ".join(columns)]
    for index, instant in enumerate(time):
        lines.append(f" {instant:.9e} " + " ".join(f"{columns[name][index]:.9e}" for name in columns))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", list(itertools.permutations(range(4)))[::5])
def test_worst_output_in_any_order(tmp_path, capsys, order):
    finals = [0.305, 0.2885, 0.309, 0.300]
    write_run(tmp_path / "startup.dat", [finals[index] for index in order])
    startup.main(str(tmp_path))
    assert capsys.readouterr().out == "settle_error_mv = 11.5\n"


def test_read_at_twelve_microseconds(tmp_path, capsys):
    # an output that jumps after 12 us must not count
    def late_step(time):
        return {"v(if_i_p)": 0.301 + 0.2 * (time > 12.2e-6)}
    write_run(tmp_path / "startup.dat", [0.3, 0.3, 0.296, 0.3], stop=12.5e-6, extra=late_step)
    startup.main(str(tmp_path))
    assert capsys.readouterr().out == "settle_error_mv = 4\n"


def test_value_at():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.value_at(time, np.array([0.0, 2.0, 6.0]), 1.5) == 4.0
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, 2.5)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "startup.py")], env=environment,
                          capture_output=True, text=True)


def test_short_record_fails(tmp_path):
    write_run(tmp_path / "startup.dat", [0.3] * 4, stop=11e-6)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "startup.dat"
    write_run(path, [0.3] * 4)
    lines = path.read_text().split("\n")
    lines[-3] = lines[-3].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout
