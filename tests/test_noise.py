import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise  # noqa: E402

TONE = 2.42e9
LO = 2.4e9
START, STOP = 15e-9, 65e-9


# Eq. (10.5) against the chapter's figures

def test_chapter_terms_at_200_ohm():
    # The chapter's typed terms carry a 300 K circuit against the 290 K source.
    terms = measure.ssb_noise_terms(200.0, 20.6, 50.0, 1.29e-9, 300.0)
    for value, typed in zip(terms, [2.47, 1.05, 5.09, 3.71]):
        assert abs(value / typed - 1) < 0.01
    assert abs(measure.noise_figure_db(terms) - 10.9) < 0.05


def test_chapter_figures_with_simulated_rin():
    at_200 = measure.ssb_noise_terms(200.0, 28.0, 50.0, 1.29e-9, 300.0)
    at_220 = measure.ssb_noise_terms(220.0, 28.0, 50.0, 1.29e-9, 300.0)
    assert abs(measure.noise_figure_db(at_200) - 11.55) < 0.02
    assert abs(measure.noise_figure_db(at_220) - 11.23) < 0.02


def test_circuit_at_source_temperature():
    hot = measure.ssb_noise_terms(200.0, 20.6, 50.0, 1.29e-9, 300.0)
    cold = measure.ssb_noise_terms(200.0, 20.6, 50.0, 1.29e-9, 290.0)
    assert abs(cold[0] - math.pi ** 2 / 4) < 1e-12
    assert abs(cold[1] / hot[1] - 290.0 / 300.0) < 1e-12
    assert abs(cold[2] / hot[2] - 290.0 / 300.0) < 1e-12
    assert cold[3] == hot[3]


def test_swapped_resistances_show():
    right = measure.noise_figure_db(measure.ssb_noise_terms(200.0, 20.6, 50.0, 1.29e-9, 300.0))
    for swapped in [(20.6, 200.0, 50.0), (200.0, 50.0, 20.6), (50.0, 20.6, 200.0)]:
        wrong = measure.noise_figure_db(measure.ssb_noise_terms(*swapped, 1.29e-9, 300.0))
        assert abs(wrong - right) > 0.5


def test_doubled_noise_power_shows():
    terms = measure.ssb_noise_terms(200.0, 20.6, 50.0, 1.29e-9 * math.sqrt(2), 300.0)
    assert abs(terms[3] / 3.71 - 2) < 0.02


def test_non_physical_arguments_fail():
    with pytest.raises(measure.MeasureError):
        measure.ssb_noise_terms(0.0, 20.6, 50.0, 1.29e-9, 300.0)
    with pytest.raises(measure.MeasureError):
        measure.ssb_noise_terms(200.0, -1.0, 50.0, 1.29e-9, 300.0)
    with pytest.raises(measure.MeasureError):
        measure.ssb_noise_terms(200.0, 20.6, 50.0, 1.29e-9, 0.0)


# sink noise current at the TIA inputs

def test_sink_term_of_typed_figures():
    assert abs(measure.sink_noise_term(5.36e-12, 22.9, 50.0) / 1.882 - 1) < 0.002


def test_sink_term_matches_the_feedback_term():
    # a sink with the noise current of RF at 290 K adds exactly RF's own term
    feedback = 470.0
    current = math.sqrt(4 * measure.BOLTZMANN * measure.T0 / feedback)
    rf_term = measure.ssb_noise_terms(feedback, 30.0, 50.0, 0.0, measure.T0)[2]
    assert abs(measure.sink_noise_term(current, 30.0, 50.0) / rf_term - 1) < 1e-12


def test_sink_term_goes_with_power():
    single = measure.sink_noise_term(5e-12, 30.0, 50.0)
    assert abs(measure.sink_noise_term(10e-12, 30.0, 50.0) / single - 4) < 1e-12
    assert measure.sink_noise_term(5e-12, 45.0, 50.0) > single


def test_sink_term_non_physical_fails():
    with pytest.raises(measure.MeasureError):
        measure.sink_noise_term(-1e-12, 30.0, 50.0)
    with pytest.raises(measure.MeasureError):
        measure.sink_noise_term(5e-12, 30.0, 0.0)


# input noise with the feedback resistors taken out

def test_input_noise_removes_contributions():
    gain = 2.4
    amplifier = 2.0e-9 * gain
    resistor = 2.7e-9
    output = math.sqrt(amplifier ** 2 + 2 * resistor ** 2)
    density = measure.input_noise(output, output / gain, [resistor, resistor])
    assert abs(density / 2.0e-9 - 1) < 1e-9


def test_input_noise_larger_removal_fails():
    with pytest.raises(measure.MeasureError):
        measure.input_noise(3e-9, 1e-9, [2.5e-9, 2.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.input_noise(0.0, 1e-9, [])


def test_at_frequency_needs_the_row():
    table = {"scale": np.array([0.5e6, 1e6, 2e6]), "x": np.array([1.0, 2.0, 3.0])}
    assert measure.at_frequency(table, "x", 1e6) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.at_frequency(table, "x", 1.5e6)


# Rin from the tone

def port(impedance, phase_deg=25.0, step=1e-12):
    time = np.arange(0.0, 70e-9, step)
    current = 2e-4 * np.cos(2 * math.pi * TONE * time + math.radians(phase_deg))
    quadrature = 2e-4 * np.cos(2 * math.pi * TONE * time + math.radians(phase_deg + 90.0))
    voltage = impedance.real * current + impedance.imag * quadrature
    # LO feedthrough and edge spikes at the RF node
    voltage = voltage + 2e-3 * np.cos(2 * math.pi * LO * time) + 1e-3 * np.cos(2 * math.pi * 4 * LO * time)
    return time, voltage, current


def test_input_resistance_of_known_impedance():
    time, voltage, current = port(28.0 - 3.0j)
    assert abs(measure.input_resistance(time, voltage, current, TONE, START, STOP) - 28.0) < 0.05
    time, voltage, current = port(45.0 + 6.0j, phase_deg=-70.0)
    assert abs(measure.input_resistance(time, voltage, current, TONE, START, STOP) - 45.0) < 0.05


def test_input_resistance_sign():
    time, voltage, current = port(28.0 - 3.0j)
    assert measure.input_resistance(time, voltage, -current, TONE, START, STOP) < -27.9


# the post-script on written files

def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def bench_folder(folder, density=2.0e-9, feedback=480.0, rin=30.0, sink=5.0e-12):
    frequencies = [0.5e6, 1e6, 2e6]
    gain = 2.4
    resistor = 2.7e-9
    output = math.sqrt((density * gain) ** 2 + 2 * resistor ** 2)
    write(folder / "noise.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"] + noise.FEEDBACK,
          [[f, output, output / gain, resistor, resistor] for f in frequencies])
    admittance = 1.0 / complex(feedback, -2.0)
    write(folder / "rf.dat", ["frequency", "rf_real", "rf_imag"],
          [[f, admittance.real, admittance.imag] for f in frequencies])
    # both sinks across 1 ohm each, read differentially
    write(folder / "sink.dat", ["frequency", "onoise_spectrum"],
          [[f, sink * math.sqrt(2) * (1 + (0.0 if f == 1e6 else 1.0))] for f in frequencies])
    time, voltage, current = port(complex(rin, -3.0), step=2e-12)
    # the source's own current flows out of the mixer's RF pin
    write(folder / "rin.dat", ["time", noise.RFX, "i(vrf)"], zip(time, voltage, -current))
    (folder / "run.log").write_text("No. of Data Rows : 1\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_bench_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    bench_folder(tmp_path)
    noise.main(str(tmp_path))
    printed = figures(capsys.readouterr().out)
    assert abs(printed["en_nv"] - 2.0) < 1e-4
    assert abs(printed["rin_ohm"] - 30.0) < 0.05
    assert abs(printed["rf_ohm"] - 480.0) < 1e-3
    assert abs(printed["sink_noise_pa"] - 5.0) < 1e-4
    expected = measure.ssb_noise_terms(480.0, 30.0, 50.0, 2.0e-9, 358.15)
    expected += (measure.sink_noise_term(5.0e-12, 30.0, 50.0),)
    assert abs(printed["nf_ssb_db"] - measure.noise_figure_db(expected)) < 0.01


def test_bench_adds_the_sinks(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path, sink=1e-15)
    noise.main(str(tmp_path))
    quiet = figures(capsys.readouterr().out)["nf_ssb_db"]
    bench_folder(tmp_path, sink=6.5e-12)
    noise.main(str(tmp_path))
    loud = figures(capsys.readouterr().out)["nf_ssb_db"]
    # 6.5 pA/rtHz is about RF's own noise current at 480 ohm
    assert 0.4 < loud - quiet < 1.5


def test_silent_sinks_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path, sink=0.0)
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_bench_uses_the_corner_temperature(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    noise.main(str(tmp_path))
    cold = figures(capsys.readouterr().out)["nf_ssb_db"]
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    noise.main(str(tmp_path))
    hot = figures(capsys.readouterr().out)["nf_ssb_db"]
    assert hot - cold > 0.3


@pytest.mark.parametrize("name", ["noise.dat", "rf.dat", "rin.dat", "sink.dat", "run.log"])
def test_missing_file_fails(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_garbled_noise_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path)
    text = (tmp_path / "noise.dat").read_text().splitlines()
    text[2] = text[2].replace("e-09", "e-0x", 1)
    (tmp_path / "noise.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_garbled_sink_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path)
    text = (tmp_path / "sink.dat").read_text().splitlines()
    text[2] = text[2] + " 1.0"
    (tmp_path / "sink.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_missing_feedback_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path)
    text = (tmp_path / "noise.dat").read_text().replace(noise.FEEDBACK[1], "onoise_other")
    (tmp_path / "noise.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_short_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path)
    lines = (tmp_path / "rin.dat").read_text().splitlines()
    (tmp_path / "rin.dat").write_text("\n".join(lines[:30000]) + "\n")
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_failed_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench_folder(tmp_path)
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    bench_folder(tmp_path)
    with pytest.raises(measure.MeasureError):
        noise.main(str(tmp_path))


def test_script_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "noise.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nf_ssb_db" not in result.stdout
