"""Start-up bench figure: the IF outputs' distance from the common mode at the end of the run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

COMMON_MODE = 0.3
OUTPUTS = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


def settle_error_mv(run, at):
    errors = [abs(measure.value_at(run["scale"], run[name], at) - COMMON_MODE) for name in OUTPUTS]
    return 1e3 * measure.worst(errors)


def main(folder):
    run = measure.read_table(os.path.join(folder, "startup.dat"), OUTPUTS)
    measure.figure("settle_error_mv", settle_error_mv(run, 12e-6))


if __name__ == "__main__":
    measure.run_post(main, "startup")
