import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import montecarlo  # noqa: E402


def write_sample(folder, corner, sample, phase, gain, text=None):
    path = montecarlo.run_folder(str(folder), corner, sample)
    os.makedirs(path, exist_ok=True)
    if text is None:
        text = (f"settling_deg = 0.01\ngain_db = 8.1\ngain_db = 8.0\nphase_error_deg = {abs(phase)}\n"
                f"gain_error_db = {abs(gain)}\nphase_error_signed_deg = {phase}\ngain_error_signed_db = {gain}\n")
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write(text)


def write_runs(folder, phases, gains, corner="ss_hot"):
    write_sample(folder, corner, None, -0.05, 0.01)
    for sample, (phase, gain) in enumerate(zip(phases, gains), start=1):
        write_sample(folder, corner, sample, phase, gain)


def rows(text):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:] for line in text.splitlines() if line.startswith("| I/Q")}


def test_known_statistics():
    mean, sigma, worst = montecarlo.statistics([-1.0, 0.0, 1.0, 2.0])
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))
    assert worst == 2.0


@pytest.mark.parametrize("values, worst", [([-2.0, 1.5, 0.3], -2.0), ([2.0, -1.5, 0.3], 2.0), ([0.3, 1.5, -2.0], -2.0)])
def test_worst_keeps_its_sign_either_order(values, worst):
    assert montecarlo.statistics(values)[2] == worst


def test_table_of_a_known_run(tmp_path, capsys):
    write_runs(tmp_path, [-0.9, -0.4, 0.1], [0.02, -0.16, 0.05])
    assert montecarlo.main([str(tmp_path), "ss_hot", "3"]) == 0
    table = rows(capsys.readouterr().out)
    phase = table["I/Q phase error (deg)"]
    assert phase[:5] == ["-0.050", "-0.400", "0.500", "-1.900", "-0.900"]
    gain = table["I/Q gain error (dB)"]
    assert gain[1] == "-0.030"
    assert float(gain[2]) == pytest.approx(0.1136, abs=0.001)
    assert gain[4] == "-0.160"


def test_signed_figures_are_read_not_the_absolute_ones(tmp_path):
    write_runs(tmp_path, [-0.9, -0.4, 0.1], [0.02, -0.16, 0.05])
    values = montecarlo.collect(str(tmp_path), "ss_hot", 3)
    assert values["phase_error_signed_deg"] == [-0.9, -0.4, 0.1]


def test_missing_sample_fails(tmp_path, capsys):
    write_runs(tmp_path, [-0.9, -0.4, 0.1], [0.02, -0.16, 0.05])
    assert montecarlo.main([str(tmp_path), "ss_hot", "4"]) == 1
    assert "3 samples" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    assert montecarlo.main([str(tmp_path / "none"), "ss_hot", "3"]) == 1


@pytest.mark.parametrize("text", [
    "mixer: not settled: I/Q errors move by 0.200 deg and 0.010 dB in 10 ns\n",
    "phase_error_signed_deg = x\ngain_error_signed_db = 0.01\n",
    "phase_error_signed_deg = 0.1\nphase_error_signed_deg = 0.2\ngain_error_signed_db = 0.01\n",
])
def test_garbled_sample_fails(tmp_path, text):
    write_runs(tmp_path, [-0.9, -0.4, 0.1], [0.02, -0.16, 0.05])
    write_sample(tmp_path, "ss_hot", 2, 0.0, 0.0, text=text)
    with pytest.raises(measure.MeasureError):
        montecarlo.table(str(tmp_path), "ss_hot", 3)
    assert montecarlo.main([str(tmp_path), "ss_hot", "3"]) == 1


def test_usage():
    assert montecarlo.main(["build", "ss_hot"]) == 2
    assert montecarlo.main(["build", "ss_hot", "thirty"]) == 2
