"""Loop bench figures: phase margin and crossover of the I OTA's loop in each case."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

DIFFERENTIAL = (1.0, -1.0)
COMMON_MODE = (1.0, 1.0)

# case, its instance in the deck, and the injection that it is read with
CASES = [
    ("open", "xopen", "d"),
    ("closed", "xclosed", "d"),
    ("closed", "xclosed", "c"),
    ("averaged", "xaveraged", "d"),
]


def columns(instance):
    """x is the network side of the break, y the OTA outputs; einj's current flows from x into y."""
    return [f"{instance}.x_p", f"{instance}.x_n", f"{instance}.xi.y_p", f"{instance}.xi.y_n",
            f"e.{instance}.xi.einj_p#branch", f"e.{instance}.xi.einj_n#branch"]


def loop_gain(voltage_run, current_run, names, weights, drives=("drive_ip", "drive_in")):
    """Loop gain at a break of both outputs, read differentially or in common mode by weights."""
    x_p, x_n, y_p, y_n, into_p, into_n = names
    plus, minus = weights

    def pair(run, positive, negative):
        return plus * run[positive] + minus * run[negative]

    return measure.double_injection(pair(voltage_run, x_p, x_n), pair(voltage_run, y_p, y_n),
                                    pair(current_run, *drives), pair(current_run, into_p, into_n))


def read_runs(folder, prefix, mode, names):
    voltage_run = measure.read_complex_table(os.path.join(folder, f"{prefix}_{mode}v.dat"), names)
    current_run = measure.read_complex_table(os.path.join(folder, f"{prefix}_{mode}i.dat"), names)
    if voltage_run["scale"].shape != current_run["scale"].shape or \
            (voltage_run["scale"] != current_run["scale"]).any():
        raise measure.MeasureError(f"the {prefix} {mode} runs differ in frequency")
    return voltage_run, current_run


def print_margins(results):
    """Every phase margin, then every crossover, in case order."""
    for crossover, margin in results:
        measure.figure("pm_deg", margin)
    for crossover, margin in results:
        measure.figure("crossover_mhz", crossover / 1e6)


def main(folder):
    measure.check_operating_point(folder)
    names = ["drive_ip", "drive_in"]
    for _, instance, _ in CASES:
        names += [name for name in columns(instance) if name not in names]
    runs = {mode: read_runs(folder, "loop", mode, names) for mode in ("d", "c")}

    results = []
    for case, instance, mode in CASES:
        voltage_run, current_run = runs[mode]
        weights = DIFFERENTIAL if mode == "d" else COMMON_MODE
        gain = loop_gain(voltage_run, current_run, columns(instance), weights)
        results.append(measure.loop_margin(voltage_run["scale"], gain))

    print_margins(results)


if __name__ == "__main__":
    measure.run_post(main, "loop")
