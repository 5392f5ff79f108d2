"""CMFB bench figures: phase margin of the CMFB loop alone and of both common-mode loops."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import measure  # noqa: E402

# the break at the pull-down gates: x the gates, y the CMFB amplifier's output
PULL = ["drive_pi", "xi.pull_x", "xi.pull_y", "i(e.xi.epull)"]
# the break at the OTA outputs: x the network side, y the OTA side
OUTPUTS = ["if_i_p", "if_i_n", "xi.y_p", "xi.y_n", "i(e.xi.einj_p)", "i(e.xi.einj_n)"]


def main(folder):
    measure.check_operating_point(folder)
    voltage_run, current_run = loop.read_runs(folder, "cmfb", "p", PULL)
    injected, x, y, into_y = PULL
    gain = measure.double_injection(voltage_run[x], voltage_run[y], current_run[injected], current_run[into_y])
    results = [measure.loop_margin(voltage_run["scale"], gain)]

    voltage_run, current_run = loop.read_runs(folder, "cmfb", "c", ["drive_ip", "drive_in"] + OUTPUTS)
    gain = loop.loop_gain(voltage_run, current_run, OUTPUTS, loop.COMMON_MODE)
    results.append(measure.loop_margin(voltage_run["scale"], gain))

    loop.print_margins(results)


if __name__ == "__main__":
    measure.run_post(main, "cmfb")
