"""TIA two-tone bench figures: output tones, third-order products and m6's saturation margin."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LOW = 3e6
HIGH = 5e6
PRODUCT_LOW = 2 * LOW - HIGH
PRODUCT_HIGH = 2 * HIGH - LOW
SETTLE = 300e-9
SHIFT = 100e-9
WINDOW = 1e-6
SETTLED_DB = 0.5
TONE_BALANCE_DB = 1.0
OUTPUTS = ("v(if_i_p)", "v(if_i_n)")
SATURATION = ("@n.xtia_i.xota.xamp.xm6a.nsg13_lv_nmos[vdss]", "@n.xtia_i.xota.xamp.xm6b.nsg13_lv_nmos[vdss]")


def levels(time, value, start, stop):
    """Amplitudes of the two tones and of the products at 1 and 7 MHz."""
    tones = [abs(measure.tone(time, value, frequency, start, stop)) for frequency in (LOW, HIGH)]
    products = [abs(measure.tone(time, value, frequency, start, stop)) for frequency in (PRODUCT_LOW, PRODUCT_HIGH)]
    if min(tones) == 0 or min(tones) < 10.0 * max(products) or \
            abs(20.0 * math.log10(tones[0] / tones[1])) > TONE_BALANCE_DB:
        raise measure.MeasureError(
            f"output tones of {1e3 * tones[0]:.4g} and {1e3 * tones[1]:.4g} mV: one tone is missing")
    if min(products) == 0:
        raise measure.MeasureError("a third-order product is exactly zero")
    return tones, products


def saturation_margin(time, drain, saturation, start, stop):
    """Least drain voltage above the saturation voltage inside the window, in V."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasureError("no samples in the window")
    return float((drain[inside] - saturation[inside]).min())


def main(folder):
    measure.check_operating_point(folder)
    run = measure.read_table(os.path.join(folder, "tiatone.dat"), list(OUTPUTS + SATURATION))
    time = run["scale"]
    start, stop = SETTLE, SETTLE + WINDOW
    value = run[OUTPUTS[0]] - run[OUTPUTS[1]]

    tones, products = levels(time, value, start, stop)
    # the products from a window 100 ns earlier tell whether the record has settled
    _, early = levels(time, value, start - SHIFT, stop - SHIFT)
    moved = max(abs(20.0 * math.log10(late / before)) for late, before in zip(products, early))
    measure.figure("settling_db", moved)
    if moved > SETTLED_DB:
        raise measure.MeasureError(f"not settled: a product moves by {moved:.3f} dB in 100 ns")

    fundamental = math.sqrt(tones[0] * tones[1])
    measure.figure("tone_mv", 1e3 * fundamental)
    measure.figure("im3_1mhz_uv", 1e6 * products[0])
    measure.figure("im3_7mhz_uv", 1e6 * products[1])
    measure.figure("im3_dbc", 20.0 * math.log10(max(products) / fundamental))

    margins = [saturation_margin(time, run[drain], run[saturation], start, stop)
               for drain, saturation in zip(OUTPUTS, SATURATION)]
    measure.figure("m6_margin_mv", 1e3 * min(margins))


if __name__ == "__main__":
    measure.run_post(main, "tiatone")
