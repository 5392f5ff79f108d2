import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import mixer  # noqa: E402

LO = 2.4e9
PERIOD = 1 / LO
GATES = ["g_ip", "g_qp", "g_in", "g_qn"]


def gate_wave(time, delay):
    phase = np.mod(time - delay, PERIOD)
    edge = 40e-12
    return 1.2 * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 4) / edge, 0, 1))


def write_run(folder, gain_i=8.0, gain_q=8.0, q_lead_deg=90.0, supply_ma=10.0, lo_ma=2.5, decay=None,
              common=(0.3, 0.3, 0.3, 0.3)):
    time = np.arange(0.0, 105.001e-9, 2e-12)
    amplitude_i = 0.01 * 10 ** (gain_i / 20)
    amplitude_q = 0.01 * 10 ** (gain_q / 20)
    angle = 2 * math.pi * 20e6 * time
    differential_i = amplitude_i * np.cos(angle)
    differential_q = amplitude_q * np.cos(angle + math.radians(q_lead_deg))
    if decay is not None:
        differential_q = differential_q + 0.01 * np.exp(-time / decay) * np.sin(2 * math.pi * 17e6 * time)
    columns = {
        "v(if_i_p)": common[0] + differential_i / 2,
        "v(if_i_n)": common[1] - differential_i / 2,
        "v(if_q_p)": common[2] + differential_q / 2,
        "v(if_q_n)": common[3] - differential_q / 2,
        "i(vdd)": np.full_like(time, -supply_ma * 1e-3),
        "i(vddlo)": np.full_like(time, -lo_ma * 1e-3),
    }
    for index, gate in enumerate(GATES):
        columns[f"v(xdut.xfront.xcore.{gate})"] = gate_wave(time, index * PERIOD / 4)
    names = list(columns)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 52501\n")
    with open(os.path.join(folder, "mixer.dat"), "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in np.column_stack([time] + [columns[name] for name in names]):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")

    gate = np.arange(0.0, 1.4001, 0.005)
    current = 1e-3 * np.log1p(np.exp((gate - 0.5) / 0.05))
    with open(os.path.join(folder, "replica.dat"), "w") as handle:
        handle.write(" v-sweep i(vrep_d)\n")
        for value, amp in zip(gate, current):
            handle.write(f"{value:.6e} {amp:.6e}\n")


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result.setdefault(name, []).append(float(value))
    return result


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDLO", "1.2")


def test_known_mixer(tmp_path, capsys, corner):
    write_run(tmp_path, gain_i=8.0, gain_q=7.5, q_lead_deg=87.0, supply_ma=10.0, lo_ma=2.5)
    mixer.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert sorted(result["gain_db"]) == pytest.approx([7.5, 8.0], abs=0.01)
    assert result["phase_error_deg"][0] == pytest.approx(3.0, abs=0.02)
    assert result["gain_error_db"][0] == pytest.approx(0.5, abs=0.01)
    assert result["power_mw"][0] == pytest.approx(15.0, abs=0.01)
    assert result["lo_power_mw"][0] == pytest.approx(3.0, abs=0.01)
    assert result["window_min_pct"][0] == pytest.approx(result["window_max_pct"][0], abs=0.01)


@pytest.mark.parametrize("common, expected", [
    ((0.3, 0.294, 0.3, 0.302), 6.0),
    ((0.302, 0.3, 0.288, 0.3), 12.0),
    ((0.31, 0.3, 0.3, 0.305), 10.0),
])
def test_output_common_mode_worst(tmp_path, capsys, corner, common, expected):
    write_run(tmp_path, common=common)
    mixer.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["cm_error_mv"][0] == pytest.approx(expected, abs=0.01)


def test_phase_error_sign_either_way(tmp_path, capsys, corner):
    write_run(tmp_path, q_lead_deg=93.0)
    mixer.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["phase_error_deg"][0] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("q_lead_deg, gain_i, gain_q, phase, gain", [
    (93.0, 8.0, 7.5, 3.0, -0.5),
    (87.5, 7.5, 8.0, -2.5, 0.5),
])
def test_signed_errors_either_way(tmp_path, capsys, corner, q_lead_deg, gain_i, gain_q, phase, gain):
    write_run(tmp_path, gain_i=gain_i, gain_q=gain_q, q_lead_deg=q_lead_deg)
    mixer.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["phase_error_signed_deg"][0] == pytest.approx(phase, abs=0.02)
    assert result["gain_error_signed_db"][0] == pytest.approx(gain, abs=0.01)
    assert result["phase_error_deg"][0] == pytest.approx(abs(phase), abs=0.02)
    assert result["gain_error_db"][0] == pytest.approx(abs(gain), abs=0.01)


def test_signed_phase_wraps():
    assert mixer.signed_phase_error_deg(1.0, complex(math.cos(math.radians(-268.0)), math.sin(math.radians(-268.0)))) \
        == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        mixer.signed_phase_error_deg(0.0, 1j)


def test_unsettled_record_fails(tmp_path, corner):
    write_run(tmp_path, decay=40e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        mixer.main(str(tmp_path))


def test_missing_record_fails(tmp_path, corner):
    with pytest.raises(measure.MeasureError):
        mixer.main(str(tmp_path))


def test_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_run(tmp_path)
    with pytest.raises(measure.MeasureError):
        mixer.main(str(tmp_path))


def test_transient_operating_point_fails(tmp_path, corner):
    write_run(tmp_path)
    with open(os.path.join(tmp_path, "run.log"), "a") as handle:
        handle.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(measure.MeasureError, match="transient"):
        mixer.main(str(tmp_path))
