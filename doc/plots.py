"""Datasheet plots from the mixer and loop benches at tt: python3 doc/plots.py RUNS OUTDIR."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

LO = 2.4e9
GATES = [("g_ip", "I+"), ("g_qp", "Q+"), ("g_in", "I-"), ("g_qn", "Q-")]
CASE_LABELS = ["switches open", "I+ closed, differential", "I+ closed, common mode", "averaged source"]


def gate_pulses(runs, output):
    folder = os.path.join(runs, "mixer", "tt")
    names = [f"v(xdut.xfront.xcore.{gate})" for gate, _ in GATES]
    run = measure.read_table(os.path.join(folder, "mixer.dat"), names)
    replica = measure.read_table(os.path.join(folder, "replica.dat"), ["i(vrep_d)"])
    turn_on = measure.turn_on_voltage(replica["scale"], replica["i(vrep_d)"], 1.2)

    start = 100e-9
    grid = np.linspace(start, start + 2 / LO, 2001)
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for name, (_, label) in zip(names, GATES):
        axes.plot((grid - start) * 1e12, np.interp(grid, run["scale"], run[name]), label=label)
    axes.axhline(turn_on, color="black", linestyle=":", linewidth=1, label=f"turn-on {turn_on:.2f} V")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("switch gate (V)")
    axes.set_xlim(0, 2e12 / LO)
    axes.legend(loc="upper right", fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "gate_pulses.png"), dpi=110)
    plt.close(figure)


def loop_gain(runs, output):
    folder = os.path.join(runs, "loop", "tt")
    names = ["drive_ip", "drive_in"]
    for _, instance, _ in loop.CASES:
        names += [name for name in loop.columns(instance) if name not in names]
    found = {mode: loop.read_runs(folder, "loop", mode, names) for mode in ("d", "c")}

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for (case, instance, mode), label in zip(loop.CASES, CASE_LABELS):
        voltage_run, current_run = found[mode]
        weights = loop.DIFFERENTIAL if mode == "d" else loop.COMMON_MODE
        gain = loop.loop_gain(voltage_run, current_run, loop.columns(instance), weights)
        frequency = voltage_run["scale"]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 60)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1e3, 1e10)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(os.path.join(output, "loop_gain.png"), dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUTDIR")
    try:
        gate_pulses(sys.argv[1], sys.argv[2])
        loop_gain(sys.argv[1], sys.argv[2])
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")
