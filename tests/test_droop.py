import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import droop  # noqa: E402
import measure  # noqa: E402

COLUMNS = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


def write_run(folder, gain_i=9.0, gain_q=9.0, decay=None, stop=1.15e-6):
    time = np.arange(90e-9, stop + 0.05e-9, 0.1e-9)
    angle = 2 * math.pi * 1e6 * time
    differential_i = 0.01 * 10 ** (gain_i / 20) * np.cos(angle)
    differential_q = 0.01 * 10 ** (gain_q / 20) * np.cos(angle + math.pi / 2)
    if decay is not None:
        differential_i = differential_i + 0.01 * np.exp(-time / decay) * np.sin(2 * math.pi * 1.3e6 * time)
    columns = [0.3 + differential_i / 2, 0.3 - differential_i / 2, 0.3 + differential_q / 2, 0.3 - differential_q / 2]
    with open(os.path.join(folder, "droop.dat"), "w") as handle:
        handle.write(" time " + " ".join(COLUMNS) + "\n")
        for row in np.column_stack([time] + columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"No. of Data Rows : {time.size}\n")


def gains(text):
    return [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith("gain_db")]


# the droop bench

def test_known_gain_at_1_mhz(tmp_path, capsys):
    write_run(tmp_path, gain_i=9.24, gain_q=8.5)
    droop.main(str(tmp_path))
    assert gains(capsys.readouterr().out) == pytest.approx([9.24, 8.5], abs=0.005)


def test_unsettled_record_fails(tmp_path):
    write_run(tmp_path, decay=60e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        droop.main(str(tmp_path))


def test_short_record_fails(tmp_path):
    write_run(tmp_path, stop=1.0e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        droop.main(str(tmp_path))


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        droop.main(str(tmp_path))


# the make target's table

def write_post(build, target, bench, corner, text):
    folder = os.path.join(build, f"{target}_{corner}", "spec", bench, corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(text)


def write_corner(build, corner, low, high):
    write_post(build, "droop", "droop", corner, f"settling_db = 0.001\ngain_db = {low[0]}\ngain_db = {low[1]}\n")
    write_post(build, "droop", "mixer", corner,
               f"settling_deg = 0.004\ngain_db = {high[0]}\ngain_db = {high[1]}\nphase_error_deg = 0.1\n")


def test_droop_is_low_less_high():
    assert corners.droop([9.24, 9.20], [8.66, 8.70]) == pytest.approx([0.58, 0.50])
    assert corners.droop([8.9, 8.9], [9.1, 9.0]) == pytest.approx([-0.2, -0.1])
    with pytest.raises(measure.MeasureError):
        corners.droop([9.24], [8.66, 8.70])


@pytest.mark.parametrize("low, high, worst", [
    ((9.24, 9.20), (8.66, 8.50), "0.700"),
    ((9.20, 9.24), (8.50, 8.66), "0.700"),
    ((8.60, 8.90), (9.00, 9.10), "0.400"),
    ((8.90, 8.60), (9.10, 9.00), "0.400"),
])
def test_droop_table_worst_either_order(tmp_path, capsys, low, high, worst):
    write_corner(str(tmp_path), "tt", low, high)
    assert corners.main(["droop", str(tmp_path), "tt"]) == 0
    row = capsys.readouterr().out.splitlines()[2].split(" | ")
    assert row[-1].rstrip(" |") == worst
    signed = [low[0] - high[0], low[1] - high[1]]
    assert row[3] == f"{signed[0]:+.3f} / {signed[1]:+.3f}"
    assert row[4] == f"{abs(signed[0]):.3f} / {abs(signed[1]):.3f}"


def test_droop_table_missing_corner_fails(tmp_path, capsys):
    write_corner(str(tmp_path), "tt", (9.24, 9.2), (8.66, 8.7))
    assert corners.main(["droop", str(tmp_path), "tt", "ss_hot"]) == 1
    assert "| ss_hot | failed:" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "settling_db = 0.001\ngain_db = 9.2\n",
    "settling_db = 0.001\ngain_db = 9.2\ngain_db = x\n",
    "droop: not settled: gain moves by 0.0200 dB in 50 ns\n",
])
def test_droop_table_garbled_post_fails(tmp_path, capsys, text):
    write_corner(str(tmp_path), "tt", (9.24, 9.2), (8.66, 8.7))
    write_post(str(tmp_path), "droop", "droop", "tt", text)
    assert corners.main(["droop", str(tmp_path), "tt"]) == 1


def test_table_usage():
    assert corners.main(["nothing", "build", "tt"]) == 2
    assert corners.main(["droop", "build"]) == 2
