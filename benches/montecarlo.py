"""Statistics of the mixer bench's signed I/Q errors over the mismatch samples of one corner."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

USAGE = "usage: montecarlo.py RUN_FOLDER CORNER SAMPLES"
FIGURES = [("phase_error_signed_deg", "I/Q phase error (deg)"), ("gain_error_signed_db", "I/Q gain error (dB)")]


def run_folder(folder, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    return os.path.join(folder, "spec", "mixer", name)


def sample_figure(path, name):
    values = measure.printed_values(path, name)
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {name} printed {len(values)} times")
    return values[0]


def collect(folder, corner, samples):
    """Each figure's value in every sample, in sample order; a missing sample or figure fails."""
    runs = os.path.join(folder, "spec", "mixer")
    if not os.path.isdir(runs):
        raise measure.MeasureError(f"{runs}: missing")
    found = [entry for entry in os.listdir(runs) if entry.startswith(f"{corner}_sample_")]
    if len(found) != samples:
        raise measure.MeasureError(f"{folder}: {len(found)} samples at {corner}, {samples} expected")
    values = {name: [] for name, _ in FIGURES}
    for sample in range(1, samples + 1):
        path = os.path.join(run_folder(folder, corner, sample), "post.log")
        for name, _ in FIGURES:
            values[name].append(sample_figure(path, name))
    return values


def statistics(values):
    """Mean, sample standard deviation and the value farthest from zero, with its sign."""
    if len(values) < 2:
        raise measure.MeasureError("statistics need two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, measure.worst(values)


def table(folder, corner, samples):
    values = collect(folder, corner, samples)
    nominal_log = os.path.join(run_folder(folder, corner), "post.log")
    lines = ["| Figure | Nominal | Mean | Sigma | Mean + 3 sigma, farther from zero | Worst | Samples |",
             "|---|---|---|---|---|---|---|"]
    for name, label in FIGURES:
        nominal = sample_figure(nominal_log, name)
        mean, sigma, worst = statistics(values[name])
        tail = mean + math.copysign(3 * sigma, mean)
        lines.append(f"| {label} | {nominal:+.3f} | {mean:+.3f} | {sigma:.3f} | {tail:+.3f} | {worst:+.3f} | {samples} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    folder, corner = argv[0], argv[1]
    try:
        samples = int(argv[2])
    except ValueError:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        print(f"Mixer bench at {corner}, {samples} mismatch samples, runs in {folder}\n")
        print(table(folder, corner, samples))
    except measure.MeasureError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
