"""Datasheet plots from recorded bench runs: python3 doc/plots.py OUTDIR [--mixer DIR] [...]."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import compression  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import twotone  # noqa: E402

LO = 2.4e9
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
GATES = [("g_ip", "I+"), ("g_qp", "Q+"), ("g_in", "I-"), ("g_qn", "Q-")]
CASE_LABELS = ["switches open", "I+ closed, differential", "I+ closed, common mode", "averaged source"]
DPI = 100


def save(figure, output, name, run):
    """Every plot names the run that made it, in small type under the axes."""
    figure.text(0.01, 0.01, run, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(output, name), dpi=DPI)
    plt.close(figure)


def gate_pulses(folder, output, run):
    names = [f"v(xdut.xfront.xcore.{gate})" for gate, _ in GATES]
    record = measure.read_table(os.path.join(folder, "mixer.dat"), names)
    replica = measure.read_table(os.path.join(folder, "replica.dat"), ["i(vrep_d)"])
    turn_on = measure.turn_on_voltage(replica["scale"], replica["i(vrep_d)"], 1.2)

    start = 100e-9
    grid = np.linspace(start, start + 2 / LO, 2001)
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    for name, (_, label) in zip(names, GATES):
        axes.plot((grid - start) * 1e12, np.interp(grid, record["scale"], record[name]), label=label)
    axes.axhline(turn_on, color="black", linestyle=":", linewidth=1, label=f"turn-on {turn_on:.2f} V")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("switch gate (V)")
    axes.set_xlim(0, 2e12 / LO)
    axes.legend(loc="upper right", fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    save(figure, output, "gate_pulses.png", run)


def loop_gain(folder, output, run):
    names = ["drive_ip", "drive_in"]
    for _, instance, _ in loop.CASES:
        names += [name for name in loop.columns(instance) if name not in names]
    found = {mode: loop.read_runs(folder, "loop", mode, names) for mode in ("d", "c")}

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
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
    save(figure, output, "loop_gain.png", run)


def twotone_spectrum(folder, output, run):
    """Amplitude at every 1 MHz bin of the bench's 1 us window, so tones and products fall on bins."""
    columns = [column for pair in twotone.CHANNELS.values() for column in pair]
    record = measure.read_table(os.path.join(folder, "twotone_-25.dat"), columns)
    time = record["scale"]
    start, stop = twotone.SETTLE, twotone.SETTLE + twotone.WINDOW
    bins = np.arange(1, 16) * 1e6

    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    highest = np.full(bins.size, -160.0)
    for offset, (channel, (positive, negative)) in zip((-0.12e6, 0.12e6), twotone.CHANNELS.items()):
        value = record[positive] - record[negative]
        levels = np.array([20 * np.log10(abs(measure.tone(time, value, frequency, start, stop)))
                           for frequency in bins])
        highest = np.maximum(highest, levels)
        color = f"C{list(twotone.CHANNELS).index(channel)}"
        axes.vlines((bins + offset) / 1e6, -160, levels, color=color, linewidth=2)
        axes.plot((bins + offset) / 1e6, levels, "o", markersize=3, color=color, label=channel.upper())
    for frequency in (twotone.PRODUCT_LOW, twotone.PRODUCT_HIGH):
        top = highest[int(round(frequency / 1e6)) - 1]
        axes.annotate("IM3", (frequency / 1e6, top + 6), ha="center", fontsize=7)
    axes.set_xticks(np.arange(0, 17, 1))
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("differential output (dBV)")
    axes.set_ylim(-160, 0)
    axes.set_xlim(0, 16)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, output, "twotone_spectrum.png", run)


def compression_curve(folder, output, run):
    inputs, gains, drifts = compression.curve(folder)
    points = []
    for channel in compression.CHANNELS:
        point, last = compression.compression_point(inputs, gains[channel])
        compression.check_settled(inputs, drifts[channel], last)
        points.append(point)
    point = min(points)

    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    for channel, values in gains.items():
        axes.plot(inputs, values, "o-", markersize=3, label=channel.upper())
    small = gains["i"][0]
    axes.axhline(small - 1, color="black", linestyle=":", linewidth=1, label="1 dB below small-signal")
    axes.axvline(point, color="0.5", linewidth=0.8)
    axes.annotate(f"P1dB {point:+.1f} dBm", (point, small - 3), xytext=(4, 0), textcoords="offset points",
                  fontsize=7)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    save(figure, output, "compression.png", run)


def gain_against_if(model_runs, droop_runs, output, run, corners=CORNERS):
    """The model's gain over IF at each of the corners, with the transistor gains at 1 and 20 MHz.

    A model sweep folder holds if_gain.dat (benches/model_if.py), a table of frequency and gain_db.
    The transistor points come from make droop, whose runs hold the droop bench (1 MHz) and the
    mixer bench (20 MHz)."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for index, corner in enumerate(corners):
        color = f"C{index}"
        sweep = measure.read_table(os.path.join(model_runs.format(corner=corner), "if_gain.dat"), ["gain_db"])
        axes.semilogx(sweep["scale"], sweep["gain_db"], color=color, label=f"{corner}, model")
        points = []
        for bench, frequency in (("droop", 1e6), ("mixer", 20e6)):
            log = os.path.join(droop_runs.format(corner=corner), "spec", bench, corner, "post.log")
            points += [(frequency, gain) for gain in measure.printed_values(log, "gain_db")]
        axes.semilogx([point[0] for point in points], [point[1] for point in points], "o", color=color,
                      markersize=4, label=f"{corner}, transistors")
    axes.set_xlim(0.1e6, 30e6)
    axes.set_xlabel("IF frequency (Hz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, output, "gain_if.png", run)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from recorded bench runs")
    parser.add_argument("output")
    parser.add_argument("--mixer", help="run folder of the mixer bench (gate pulses)")
    parser.add_argument("--loop", help="run folder of the loop bench")
    parser.add_argument("--twotone", help="run folder of the twotone bench")
    parser.add_argument("--compression", help="run folder of the compression bench")
    parser.add_argument("--model", help="model run folder, with {corner} for the corner")
    parser.add_argument("--droop", help="make droop's folder for a corner, with {corner}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the model sweep, comma separated")
    parser.add_argument("--run", action="append", default=[], metavar="NAME=TEXT",
                        help="the run named under a plot, e.g. mixer='mixer bench, tt, extracted core'")
    arguments = parser.parse_args(argv)
    names = dict(item.split("=", 1) for item in arguments.run)
    if bool(arguments.model) != bool(arguments.droop):
        parser.error("--model and --droop go together")

    try:
        if arguments.mixer:
            gate_pulses(arguments.mixer, arguments.output, names.get("mixer", arguments.mixer))
        if arguments.loop:
            loop_gain(arguments.loop, arguments.output, names.get("loop", arguments.loop))
        if arguments.twotone:
            twotone_spectrum(arguments.twotone, arguments.output, names.get("twotone", arguments.twotone))
        if arguments.compression:
            compression_curve(arguments.compression, arguments.output,
                              names.get("compression", arguments.compression))
        if arguments.model:
            gain_against_if(arguments.model, arguments.droop, arguments.output,
                            names.get("model", arguments.model), arguments.corners.split(","))
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
