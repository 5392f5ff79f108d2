"""Model gain against IF: the model bench's fitted 20 MHz deck rerun with tones from 0.1 to 30 MHz."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LO = 2.4e9
OFFSETS = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6, 30e6]
TONE = 2e-3
SETTLE = 300e-9
WINDOW = 10e-6
CHANNELS = [("v(if_i_p)", "v(if_i_n)"), ("v(if_q_p)", "v(if_q_n)")]


def multitone_deck(deck):
    """The model bench's 20 MHz deck with its tone replaced by one small tone at each offset."""
    sources = [f"vrf{index} rf_node{index} rf_node{index + 1} sin(0 {TONE} {LO + offset:.1f})"
               for index, offset in enumerate(OFFSETS)]
    sources[-1] = sources[-1].replace(f"rf_node{len(OFFSETS)}", "0")
    text, count = re.subn(r"^vrf rf_src 0 sin\(.*\)$", "\n".join(sources), deck, flags=re.M)
    text = text.replace("rrf rf_src rf 50", "rrf rf_node0 rf 50")
    # the run goes 10 ns past the window, so the record's last point is never short of it
    text, tran = re.subn(r"^tran .*$", f"tran 1p {SETTLE + WINDOW + 10e-9:.4g} {SETTLE - 20e-9:.4g} 2p", text,
                         flags=re.M)
    text, save = re.subn(r"^\.save .*$", ".save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)", text, flags=re.M)
    text, write = re.subn(r"^wrdata .*$", "wrdata model_if.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)",
                          text, flags=re.M)
    if (count, tran, save, write) != (1, 1, 1, 1) or "rrf rf_node0 rf 50" not in text:
        raise measure.MeasureError("the model deck does not have the 20 MHz bench's source, run and record")
    return text


def gains(path, start=SETTLE):
    """Gain of I and Q at each offset (dB), the differential IF over the open-circuit tone."""
    run = measure.read_table(path, [column for pair in CHANNELS for column in pair])
    result = []
    for offset in OFFSETS:
        row = []
        for positive, negative in CHANNELS:
            amplitude = abs(measure.tone(run["scale"], run[positive] - run[negative], offset, start,
                                         start + WINDOW))
            row.append(20 * math.log10(amplitude / TONE))
        result.append(row)
    return np.array(result)


def main(model_folder, folder):
    source = os.path.join(model_folder, "model_20mhz")
    with open(os.path.join(source, "model_20mhz.sp")) as handle:
        deck = multitone_deck(handle.read())
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, ".spiceinit"), folder)
    with open(os.path.join(folder, "model_if.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        if subprocess.run(["ngspice", "-b", "model_if.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise measure.MeasureError(f"ngspice failed, see {folder}/run.log")
    report(folder, gains(os.path.join(folder, "model_if.dat")))


def report(folder, table):
    with open(os.path.join(folder, "if_gain.dat"), "w") as handle:
        handle.write("frequency gain_db gain_q_db\n")
        for offset, (gain_i, gain_q) in zip(OFFSETS, table):
            handle.write(f"{offset:.6e} {gain_i:.6f} {gain_q:.6f}\n")
            print(f"gain_{offset / 1e6:g}mhz_db = {min(gain_i, gain_q):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_if.py MODEL_RUN_FOLDER OUTPUT_FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except measure.MeasureError as error:
        sys.exit(f"model_if: {error}")
