import math
import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import loop  # noqa: E402
import measure  # noqa: E402

FREQUENCY = np.logspace(1, 10, 361)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    """Crossover and phase margin of gain / ((1 + s/first)(1 + s/second)), solved exactly."""
    # |T| = 1 gives x^2 + (first^2 + second^2) x + first^2 second^2 (1 - gain^2) = 0 with x = f^2
    b = first ** 2 + second ** 2
    c = first ** 2 * second ** 2 * (1 - gain ** 2)
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


def injection_runs(forward, source_impedance, load_impedance):
    """Voltage and current runs at one break of a Norton loop, unit injection.

    The return side drives -forward * v_x - v_y / source_impedance into y; the load takes
    v_x / load_impedance. The true loop gain is forward * (source || load)."""
    conductance = 1 / load_impedance + forward + 1 / source_impedance
    x_voltage = 1 / (1 + source_impedance * (forward + 1 / load_impedance))
    voltage_run = {"x": x_voltage, "y": x_voltage - 1, "into": x_voltage / load_impedance, "drive": 0 * x_voltage}
    node = 1 / conductance
    current_run = {"x": node, "y": node, "into": node * (forward + 1 / source_impedance), "drive": 1 + 0 * node}
    return voltage_run, current_run


def true_gain(forward, source_impedance, load_impedance):
    return forward * source_impedance * load_impedance / (source_impedance + load_impedance)


def write_complex(path, columns):
    names = list(columns)
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCY):
        values = [f"{frequency:.10e}"]
        for name in names:
            values += [f"{columns[name][index].real:.12e}", f"{columns[name][index].imag:.12e}"]
        lines.append(" " + " ".join(values))
    path.write_text("\n".join(lines) + "\n")


def side_columns(instance, run, weights, scale=1.0):
    """Split one quantity into p and n sides so that weights recombine it."""
    plus, minus = weights
    x_p, x_n, y_p, y_n, into_p, into_n = loop.columns(instance)
    columns = {}
    for key, positive, negative in (("x", x_p, x_n), ("y", y_p, y_n), ("into", into_p, into_n)):
        columns[positive] = scale * run[key] / (2 * plus)
        columns[negative] = scale * run[key] / (2 * minus)
    return columns


SOURCE = 300.0
LOAD = 500.0 / (1 + 1j * FREQUENCY / 80e6)
FORWARDS = {
    ("xopen", "d"): two_pole(2.0, 1e5, 30e6),
    ("xclosed", "d"): two_pole(2.0, 1e5, 45e6),
    ("xclosed", "c"): two_pole(2.0, 2e5, 20e6),
    ("xaveraged", "d"): two_pole(1.0, 1e5, 60e6),
    ("xopen", "c"): two_pole(2.0, 2e5, 25e6),
    ("xaveraged", "c"): two_pole(2.0, 2e5, 25e6),
}


def write_loop_runs(folder, sign=1.0):
    (folder / "run.log").write_text("No. of Data Rows : 1201\n")
    for mode, weights in (("d", loop.DIFFERENTIAL), ("c", loop.COMMON_MODE)):
        voltage_columns, current_columns = {}, {}
        for instance in ("xopen", "xclosed", "xaveraged"):
            voltage_run, current_run = injection_runs(FORWARDS[(instance, mode)], SOURCE, LOAD)
            voltage_columns.update(side_columns(instance, voltage_run, weights, sign))
            current_columns.update(side_columns(instance, current_run, weights, sign))
        plus, minus = weights
        for columns, run in ((voltage_columns, voltage_run), (current_columns, current_run)):
            columns["drive_ip"] = sign * run["drive"] / (2 * plus)
            columns["drive_in"] = sign * run["drive"] / (2 * minus)
        write_complex(folder / f"loop_{mode}v.dat", voltage_columns)
        write_complex(folder / f"loop_{mode}i.dat", current_columns)


def expected_margins():
    return [measure.loop_margin(FREQUENCY, true_gain(FORWARDS[(instance, mode)], SOURCE, LOAD))
            for _, instance, mode in loop.CASES]


# phase margin of a known loop gain

def test_two_pole_margin():
    gain = two_pole(1000.0, 1e4, 20e6)
    crossover, margin = measure.loop_margin(FREQUENCY, gain)
    exact_crossover, exact_margin = two_pole_margin(1000.0, 1e4, 20e6)
    assert abs(crossover / exact_crossover - 1) < 0.005
    assert abs(margin - exact_margin) < 0.2
    assert 55 < exact_margin < 70


def test_margin_tracks_second_pole():
    _, low = measure.loop_margin(FREQUENCY, two_pole(1000.0, 1e4, 10e6))
    _, high = measure.loop_margin(FREQUENCY, two_pole(1000.0, 1e4, 40e6))
    assert abs(low - two_pole_margin(1000.0, 1e4, 10e6)[1]) < 0.2
    assert abs(high - two_pole_margin(1000.0, 1e4, 40e6)[1]) < 0.2


def piecewise_gain(levels_db, phases_deg):
    points = np.log10([1e1, 1e7, 2e7, 4e7, 1e10])
    level = np.interp(np.log10(FREQUENCY), points, levels_db)
    phase = np.interp(np.log10(FREQUENCY), points, phases_deg)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [
    ([0, -150, -120, -100, -200], 30.0),
    ([0, -100, -120, -150, -200], 30.0),
])
def test_worst_of_several_crossings(phases, worst):
    # unity at 10, 20 and 40 MHz; the worst margin is read whichever crossing holds it
    gain = piecewise_gain([40, 0, 3, 0, -40], phases)
    crossover, margin = measure.loop_margin(FREQUENCY, gain)
    assert abs(margin - worst) < 0.5
    assert abs(crossover / 4e7 - 1) < 0.01


def test_positive_feedback_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQUENCY, -two_pole(1000.0, 1e4, 20e6))


@pytest.mark.parametrize("gain", [
    two_pole(0.5, 1e4, 20e6),
    two_pole(1e6, 1e5, 1e12),
])
def test_no_crossover_in_sweep_fails(gain):
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQUENCY, gain)


def test_margin_of_garbled_gain_fails():
    gain = two_pole(1000.0, 1e4, 20e6)
    gain[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQUENCY, gain)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQUENCY[::-1], gain)


# double injection

def test_double_injection_recovers_loop_gain():
    forward = two_pole(2.0, 1e5, 30e6)
    voltage_run, current_run = injection_runs(forward, SOURCE, LOAD)
    gain = measure.double_injection(voltage_run["x"], voltage_run["y"], current_run["drive"], current_run["into"])
    assert np.allclose(gain, true_gain(forward, SOURCE, LOAD), rtol=1e-9)
    # the voltage ratio alone misses the loading by the source impedance
    assert not np.allclose(-voltage_run["y"] / voltage_run["x"], true_gain(forward, SOURCE, LOAD), rtol=0.05)


def test_injection_polarity_does_not_matter():
    forward = two_pole(2.0, 1e5, 30e6)
    voltage_run, current_run = injection_runs(forward, SOURCE, LOAD)
    plain = measure.double_injection(voltage_run["x"], voltage_run["y"], current_run["drive"], current_run["into"])
    flipped = measure.double_injection(-voltage_run["x"], -voltage_run["y"], -current_run["drive"], -current_run["into"])
    assert np.allclose(plain, flipped)


def test_swapped_break_sides_fail():
    forward = two_pole(2.0, 1e5, 30e6)
    voltage_run, current_run = injection_runs(forward, SOURCE, LOAD)
    into_x = current_run["drive"] - current_run["into"]
    swapped = measure.double_injection(voltage_run["y"], voltage_run["x"], current_run["drive"], into_x)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQUENCY, swapped)


# the bench's files

def test_loop_bench_reads_each_case(tmp_path, capsys):
    write_loop_runs(tmp_path)
    loop.main(str(tmp_path))
    printed = capsys.readouterr().out.split("\n")
    margins = [float(line.split("=")[1]) for line in printed if line.startswith("pm_deg")]
    crossovers = [float(line.split("=")[1]) for line in printed if line.startswith("crossover_mhz")]
    expected = expected_margins()
    assert len(margins) == len(crossovers) == 4
    assert len({round(margin) for _, margin in expected}) == 4
    for (crossover, margin), read, read_crossover in zip(expected, margins, crossovers):
        assert abs(read - margin) < 0.01
        assert abs(read_crossover - crossover / 1e6) < 0.01


def test_loop_bench_ignores_injection_polarity(tmp_path, capsys):
    write_loop_runs(tmp_path, sign=-1.0)
    loop.main(str(tmp_path))
    printed = capsys.readouterr().out.split("\n")
    margins = [float(line.split("=")[1]) for line in printed if line.startswith("pm_deg")]
    assert np.allclose(margins, [margin for _, margin in expected_margins()], atol=0.01)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "loop.py")], env=environment,
                          capture_output=True, text=True)


def test_loop_bench_missing_file_fails(tmp_path):
    write_loop_runs(tmp_path)
    (tmp_path / "loop_ci.dat").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("damage", ["truncate", "text", "column"])
def test_loop_bench_garbled_file_fails(tmp_path, damage):
    write_loop_runs(tmp_path)
    path = tmp_path / "loop_dv.dat"
    lines = path.read_text().split("\n")
    if damage == "truncate":
        lines[5] = lines[5][: len(lines[5]) // 2]
    elif damage == "text":
        lines[5] = lines[5].replace("e", "x", 3)
    else:
        lines[0] = lines[0].replace("xopen.xi.y_p", "xopen.xi.y_q")
    path.write_text("\n".join(lines))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_loop_bench_runs_of_unequal_sweeps_fail(tmp_path):
    write_loop_runs(tmp_path)
    path = tmp_path / "loop_di.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(measure.MeasureError):
        loop.main(str(tmp_path))


# complex wrdata files

def test_read_complex_table(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(a) v(a) i(b) i(b)\n 1 0.5 -1 2 0\n 10 0.25 1 -2 3\n")
    table = measure.read_complex_table(str(path), ["v(a)", "i(b)"])
    assert list(table["v(a)"]) == [0.5 - 1j, 0.25 + 1j]
    assert list(table["i(b)"]) == [2 + 0j, -2 + 3j]
    assert list(table["scale"]) == [1.0, 10.0]


@pytest.mark.parametrize("text", [
    " frequency v(a) v(a)\n 1 0.5 -1\n 10 0.25\n",
    " frequency v(a) v(a)\n 1 0.5 -1\n 10 0.25 inf\n",
    " frequency v(a)\n 1 0.5\n 10 0.25\n",
    " frequency v(b) v(b)\n 1 0.5 -1\n 10 0.25 1\n",
    " frequency v(a) v(a)\n 1 0.5 -1\n",
])
def test_read_complex_table_garbled_fails(tmp_path, text):
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_complex_table(str(path), ["v(a)"])


def test_read_complex_table_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_complex_table(str(tmp_path / "none.dat"), ["v(a)"])
