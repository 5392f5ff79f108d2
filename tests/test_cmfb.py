import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_loop import FREQUENCY, LOAD, SOURCE, injection_runs, true_gain, two_pole, write_complex  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import cmfb  # noqa: E402
import measure  # noqa: E402

PULL_FORWARD = two_pole(0.05, 2e5, 30e6)
OUTPUT_FORWARD = two_pole(2.0, 1e5, 15e6)


def write_cmfb_runs(folder, sign=1.0, pull_forward=PULL_FORWARD):
    (folder / "run.log").write_text("No. of Data Rows : 1201\n")
    drive, x, y, into = cmfb.PULL
    for suffix, run in zip("vi", injection_runs(pull_forward, SOURCE, LOAD)):
        columns = {drive: sign * run["drive"], x: sign * run["x"], y: sign * run["y"], into: sign * run["into"]}
        write_complex(folder / f"cmfb_p{suffix}.dat", columns)

    x_p, x_n, y_p, y_n, into_p, into_n = cmfb.OUTPUTS
    for suffix, run in zip("vi", injection_runs(OUTPUT_FORWARD, SOURCE, LOAD)):
        columns = {"drive_ip": run["drive"] / 2, "drive_in": run["drive"] / 2}
        for key, positive, negative in (("x", x_p, x_n), ("y", y_p, y_n), ("into", into_p, into_n)):
            columns[positive] = run[key] / 2
            columns[negative] = run[key] / 2
        # a differential part that common-mode weights must cancel
        columns[x_p] = columns[x_p] + 0.1
        columns[x_n] = columns[x_n] - 0.1
        write_complex(folder / f"cmfb_c{suffix}.dat", columns)


def printed(capsys, name):
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith(name)]


def test_cmfb_bench_reads_both_loops_in_order(tmp_path, capsys):
    write_cmfb_runs(tmp_path)
    cmfb.main(str(tmp_path))
    margins = printed(capsys, "pm_deg")
    pull = measure.loop_margin(FREQUENCY, true_gain(PULL_FORWARD, SOURCE, LOAD))[1]
    outputs = measure.loop_margin(FREQUENCY, true_gain(OUTPUT_FORWARD, SOURCE, LOAD))[1]
    assert abs(pull - outputs) > 10
    assert len(margins) == 2
    assert abs(margins[0] - pull) < 0.01
    assert abs(margins[1] - outputs) < 0.01


def test_cmfb_bench_ignores_injection_polarity(tmp_path, capsys):
    write_cmfb_runs(tmp_path, sign=-1.0)
    cmfb.main(str(tmp_path))
    margins = printed(capsys, "pm_deg")
    assert abs(margins[0] - measure.loop_margin(FREQUENCY, true_gain(PULL_FORWARD, SOURCE, LOAD))[1]) < 0.01


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "cmfb.py")], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["cmfb_pv.dat", "cmfb_ci.dat"])
def test_cmfb_bench_missing_file_fails(tmp_path, name):
    write_cmfb_runs(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_cmfb_bench_garbled_file_fails(tmp_path):
    write_cmfb_runs(tmp_path)
    path = tmp_path / "cmfb_pi.dat"
    lines = path.read_text().split("\n")
    lines[7] = "garbled"
    path.write_text("\n".join(lines))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_cmfb_bench_positive_feedback_fails(tmp_path):
    # a pull-down that acts with the wrong sense
    write_cmfb_runs(tmp_path, pull_forward=-PULL_FORWARD)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
