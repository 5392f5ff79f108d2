"""The I TIA alone with two tones, transistor OTA against the model OTA fitted by a model bench run."""

import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.getcwd()
# tone pairs (Hz), and for each the time step, settling and window that hold whole periods of
# the tone spacing
PAIRS = [(0.3e6, 0.5e6, 2e-9, 3e-6, 10e-6), (3e6, 5e6, 0.2e-9, 300e-9, 1e-6)]
SHIFT_SHARE = 0.1
SETTLED_DB = 0.5
OUTPUTS = ("v(if_i_p)", "v(if_i_n)")

DECK = """* Gurquad TIA two-tone, @kind@ OTA: tones at @low_mhz@ and @high_mhz@ MHz
.include @header@
.include @cells@
.include circuits/ota.spice
.include circuits/tia.spice
.include benches/sources.spice
.include model/gurquad_model.spice
@cards@

* Each tone is about 105 mV at the outputs, the level of the mixer's two-tone run at -25 dBm.
* The source between the inputs is 8 (RS + Rin) with the 35 ohm Rin of ss_hot.
.param itone=106u rsource={8*(50+35)}

vdd vdd 0 {vdd}
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k
xbias ibias en ib_i ib_q vdd 0 bias

rsource_i x_ip x_in {rsource}
itone_low x_in x_ip sin(0 {itone} @low@)
itone_high x_in x_ip sin(0 {itone} @high@)
@tia_i@
rsource_q x_qp x_qn {rsource}
@tia_q@

xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load
.save v(if_i_p) v(if_i_n)

.control
set wr_singlescale
set wr_vecnames
tran @step@ @stop@ 0 @step@
wrdata tiatone.dat v(if_i_p) v(if_i_n)
.endc
.end
"""

TIAS = {
    "transistor": ("xtia_i x_ip x_in if_i_p if_i_n vcm ib_i vdd 0 tia", "xtia_q x_qp x_qn if_q_p if_q_n vcm ib_q vdd 0 tia"),
    "model": ("xtia_i x_ip x_in if_i_p if_i_n vcm 0 model_tia", "xtia_q x_qp x_qn if_q_p if_q_n vcm 0 model_tia"),
}


def nodeset(deck):
    """The model deck's .nodeset, moved from the mixer's inner TIA inputs to this bench's."""
    lines = [line for line in deck.splitlines() if line.startswith(".nodeset ")]
    if len(lines) != 1 or "v(xdut.x_ip)=" not in lines[0]:
        raise measure.MeasureError("the model deck does not hold one .nodeset of its outputs and inputs")
    return lines[0].replace("v(xdut.", "v(")


def model_cards(deck):
    """The fitted .model cards of a model bench deck."""
    cards = [line for line in deck.splitlines() if re.match(r"\.model gurquad_(switch|ota)_fit ", line)]
    if len(cards) != 2:
        raise measure.MeasureError("the model deck does not hold the two fitted .model cards")
    return "\n".join(cards)


def products(time, value, low, high, start, stop):
    """Amplitudes of the two tones and of the third-order products at 2 low - high and 2 high - low."""
    tones = [abs(measure.tone(time, value, frequency, start, stop)) for frequency in (low, high)]
    if min(tones) == 0 or abs(20 * math.log10(tones[0] / tones[1])) > 1.0:
        raise measure.MeasureError(f"output tones of {1e3 * tones[0]:.4g} and {1e3 * tones[1]:.4g} mV: one is missing")
    third = [abs(measure.tone(time, value, frequency, start, stop)) for frequency in (2 * low - high, 2 * high - low)]
    if min(third) == 0:
        raise measure.MeasureError("a third-order product is exactly zero")
    return tones, third


def settled_products(path, low, high, settle, window):
    """The products over the window after settle, checked against a window a tenth earlier."""
    run = measure.read_table(path, list(OUTPUTS))
    value = run[OUTPUTS[0]] - run[OUTPUTS[1]]
    tones, third = products(run["scale"], value, low, high, settle, settle + window)
    shift = SHIFT_SHARE * settle
    _, early = products(run["scale"], value, low, high, settle - shift, settle + window - shift)
    moved = max(abs(20 * math.log10(late / before)) for late, before in zip(third, early))
    if moved > SETTLED_DB:
        raise measure.MeasureError(f"{path}: not settled, a product moves by {moved:.2f} dB")
    return tones, third


def run(model_folder, folder):
    """Both OTAs at both tone pairs; the model bench's run folder gives the corner and the fit."""
    with open(os.path.join(model_folder, "model_20mhz", "model_20mhz.sp")) as handle:
        deck = handle.read()
    cards = model_cards(deck) + "\n" + nodeset(deck)
    results = {}
    for low, high, step, settle, window in PAIRS:
        for kind, (tia_i, tia_q) in TIAS.items():
            name = f"{kind}_{low / 1e6:g}_{high / 1e6:g}mhz"
            run_folder = os.path.join(folder, name)
            os.makedirs(run_folder, exist_ok=True)
            shutil.copy(os.path.join(model_folder, "model_20mhz", ".spiceinit"), run_folder)
            deck = DECK
            for field, value in dict(kind=kind, low_mhz=f"{low / 1e6:g}", high_mhz=f"{high / 1e6:g}", low=low, high=high,
                                     header=os.path.join(model_folder, "header.spice"),
                                     cells=os.path.join(model_folder, "cells.spice"), cards=cards,
                                     tia_i=tia_i, tia_q=tia_q, step=step,
                                     stop=f"{settle + window + 10 * step:.6g}").items():
                deck = deck.replace(f"@{field}@", str(value))
            deck = "\n".join(f".include {os.path.join(ROOT, line.split()[1])}"
                             if line.startswith(".include ") and not os.path.isabs(line.split()[1]) else line
                             for line in deck.splitlines()) + "\n"
            with open(os.path.join(run_folder, "tiatone.sp"), "w") as handle:
                handle.write(deck)
            with open(os.path.join(run_folder, "run.log"), "w") as log:
                status = subprocess.run(["ngspice", "-b", "tiatone.sp"], cwd=run_folder, stdout=log,
                                        stderr=subprocess.STDOUT).returncode
            if status:
                raise measure.MeasureError(f"ngspice failed, see {run_folder}/run.log")
            measure.check_operating_point(run_folder)
            results[(kind, low, high)] = settled_products(os.path.join(run_folder, "tiatone.dat"), low, high, settle,
                                                          window)
    return results


def report(results, corner):
    lines = []
    for (kind, low, high), (tones, third) in results.items():
        lines.append(f"{corner} {kind} {low / 1e6:g}/{high / 1e6:g} MHz: tones {1e3 * tones[0]:.2f} and "
                     f"{1e3 * tones[1]:.2f} mV, products {1e6 * third[0]:.3f} / {1e6 * third[1]:.3f} uV")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: model_tiatone.py CORNER MODEL_RUN_FOLDER OUTPUT_FOLDER")
    try:
        text = report(run(sys.argv[2], sys.argv[3]), sys.argv[1])
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"model_tiatone: {error}")
    print(text)
    with open(os.path.join(sys.argv[3], "products.txt"), "w") as handle:
        handle.write(text + "\n")
