import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core  # noqa: E402
import measure  # noqa: E402
from records import figures, write_record  # noqa: E402

LO = 2.4e9
IF = 20e6


def write_run(folder, q_lead_deg=90.0, amplitude_i=400e-6, amplitude_q=400e-6, decay=None, order=None):
    """Switch currents: each side carries half its pair's IF current on 25 % LO pulses."""
    time = np.arange(0.0, 105.001e-9, 2e-12)
    angle = 2 * math.pi * IF * time
    differential = {
        "i": amplitude_i * np.cos(angle),
        "q": amplitude_q * np.cos(angle + math.radians(q_lead_deg)),
    }
    if decay is not None:
        differential["q"] = differential["q"] + 200e-6 * np.exp(-time / decay) * np.sin(2 * math.pi * 17e6 * time)
    columns = {}
    for index, (name, pair, sign) in enumerate([("ip", "i", 1), ("qp", "q", 1), ("in", "i", -1), ("qn", "q", -1)]):
        phase = np.mod(time * LO - index / 4, 1.0) / LO
        edge = 30e-12
        gate = np.clip(phase / edge, 0, 1) - np.clip((phase - 1 / (4 * LO)) / edge, 0, 1)
        columns[f"i(vsense_{name})"] = 4 * gate * (sign * differential[pair] / 2 + 50e-6)
    names = order or core.COLUMNS
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 52501\n")
    write_record(os.path.join(folder, "core.dat"), core.COLUMNS, time, [columns[name] for name in names], digits=10)


@pytest.mark.parametrize("lead, error", [(87.0, 3.0), (93.0, 3.0), (90.5, 0.5)])
def test_known_phase_error_either_sign(tmp_path, capsys, lead, error):
    write_run(tmp_path, q_lead_deg=lead)
    core.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["phase_error_deg"] == pytest.approx(error, abs=0.02)


def test_known_gain_error_and_current(tmp_path, capsys):
    write_run(tmp_path, amplitude_i=400e-6, amplitude_q=400e-6 * 10 ** (0.5 / 20))
    core.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["gain_error_db"] == pytest.approx(0.5, abs=0.01)
    assert result["if_current_ua"] == pytest.approx(400.0, rel=0.01)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.02)


def test_swapped_i_and_q_read_the_complement(tmp_path, capsys):
    # Q lagging I is the other sideband, so 3 deg of error reads as 177 deg
    write_run(tmp_path, q_lead_deg=87.0, order=["i(vsense_qp)", "i(vsense_qn)", "i(vsense_ip)", "i(vsense_in)"])
    core.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["phase_error_deg"] == pytest.approx(177.0, abs=0.02)


def test_swapped_sides_of_one_pair_read_the_complement(tmp_path, capsys):
    write_run(tmp_path, q_lead_deg=87.0, order=["i(vsense_in)", "i(vsense_ip)", "i(vsense_qp)", "i(vsense_qn)"])
    core.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["phase_error_deg"] == pytest.approx(177.0, abs=0.02)


def test_unsettled_record_fails(tmp_path):
    write_run(tmp_path, decay=40e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        core.main(str(tmp_path))


def test_drift_across_zero_is_not_settled(tmp_path):
    assert core.signed_phase_deg(1.0, np.exp(1j * math.radians(89.9))) == pytest.approx(-0.1)
    assert core.signed_phase_deg(1.0, np.exp(1j * math.radians(90.1))) == pytest.approx(0.1)


def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    os.remove(os.path.join(tmp_path, "core.dat"))
    with pytest.raises(measure.MeasureError, match="missing"):
        core.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path)
    path = os.path.join(tmp_path, "core.dat")
    with open(path) as handle:
        lines = handle.readlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError):
        core.main(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    path = os.path.join(tmp_path, "core.dat")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("i(vsense_qn)", "i(vsense_xx)", 1))
    with pytest.raises(measure.MeasureError, match="no column"):
        core.main(str(tmp_path))


def test_short_record_fails(tmp_path):
    write_run(tmp_path)
    path = os.path.join(tmp_path, "core.dat")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:40000])
    with pytest.raises(measure.MeasureError, match="outside the record"):
        core.main(str(tmp_path))


def test_transient_operating_point_fails(tmp_path):
    write_run(tmp_path)
    with open(os.path.join(tmp_path, "run.log"), "a") as handle:
        handle.write("Note: Transient op started\n")
    with pytest.raises(measure.MeasureError, match="transient"):
        core.main(str(tmp_path))
