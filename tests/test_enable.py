import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_startup import write_run  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import enable  # noqa: E402

RISE = 0.4e-6


@pytest.fixture(autouse=True)
def clean_log(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 2201\n")


def en_rising(time, at=RISE, level=1.2):
    return {"v(en)": level * np.clip((time - at) / 1e-9, 0, 1)}


def outputs_settling(at=RISE):
    """Outputs from vdd down to their finals, the I+ output 30 mV off until 2.5 us."""
    def columns(time):
        shape = np.clip((time - at) / 0.2e-6, 0, 1)
        settled = 0.3 + 0.9 * (1 - shape)
        return {
            "v(if_i_p)": settled + 0.030 * (time < 2.5e-6),
            "v(if_i_n)": settled - 0.004,
            "v(if_q_p)": settled + 0.002,
            "v(if_q_n)": settled,
            **en_rising(time, at),
        }
    return columns


@pytest.mark.parametrize("at, error", [(RISE, "30"), (0.55e-6, "4")])
def test_read_two_microseconds_after_en(tmp_path, capsys, at, error):
    write_run(tmp_path / "enable.dat", [0.3] * 4, stop=2.6e-6, extra=outputs_settling(at))
    enable.main(str(tmp_path))
    assert capsys.readouterr().out == f"settle_error_mv = {error}\n"


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "enable.py")], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("extra", [
    lambda time: {"v(en)": 0 * time},
    lambda time: en_rising(time, at=1.2e-6),
])
def test_en_missing_or_late_fails(tmp_path, extra):
    # en never rising, or rising too late for a reading 2 us later inside the record
    write_run(tmp_path / "enable.dat", [0.3] * 4, stop=2.6e-6, extra=extra)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "enable.dat"
    write_run(path, [0.3] * 4, stop=2.6e-6, extra=en_rising)
    lines = path.read_text().split("\n")
    lines[600] = lines[600].replace(lines[600].split()[2], "0.3.1")
    path.write_text("\n".join(lines))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_error_mv" not in result.stdout
