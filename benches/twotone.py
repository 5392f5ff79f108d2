"""Two-tone bench figures: output tones, third-order products and IIP3."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LOW = 3e6
HIGH = 5e6
PRODUCT_LOW = 2 * LOW - HIGH
PRODUCT_HIGH = 2 * HIGH - LOW
SOURCE_RESISTANCE = 50.0
SETTLE = 150e-9
SHIFT = 50e-9
WINDOW = 1e-6
SETTLED_TONE_DB = 0.01
SETTLED_IIP3_DB = 0.1
TONE_BALANCE_DB = 1.0
LEVEL_AGREEMENT_DB = 0.01
CHANNELS = {"i": ("v(if_i_p)", "v(if_i_n)"), "q": ("v(if_q_p)", "v(if_q_n)")}


def input_level(folder):
    """Available power of one tone, from the amplitude the deck printed, checked against its power."""
    log = os.path.join(folder, "run.log")
    amplitude = measure.printed_values(log, "tone_mv")
    power = measure.printed_values(log, "tone_dbm")
    if len(amplitude) != 1 or len(power) != 1:
        raise measure.MeasureError(f"{log}: tone level printed more than once")
    input_dbm = measure.available_dbm(amplitude[0] * 1e-3, SOURCE_RESISTANCE)
    if abs(input_dbm - power[0]) > LEVEL_AGREEMENT_DB:
        raise measure.MeasureError(
            f"{amplitude[0]:.4g} mV behind {SOURCE_RESISTANCE:g} ohm is {input_dbm:.3f} dBm, the deck set {power[0]:.3f} dBm")
    return input_dbm


def intercepts(time, value, start, stop, input_dbm):
    """Tone and product amplitudes of one output, and the IIP3 from each product.

    Both products are held against the mean level of the two tones in dB."""
    tones = [abs(measure.tone(time, value, frequency, start, stop)) for frequency in (LOW, HIGH)]
    products = [abs(measure.tone(time, value, frequency, start, stop)) for frequency in (PRODUCT_LOW, PRODUCT_HIGH)]
    if min(tones) == 0 or abs(20.0 * math.log10(tones[0] / tones[1])) > TONE_BALANCE_DB:
        raise measure.MeasureError(
            f"output tones of {1e3 * tones[0]:.4g} and {1e3 * tones[1]:.4g} mV: one tone is missing")
    fundamental = math.sqrt(tones[0] * tones[1])
    return tones, products, [measure.intercept_dbm(input_dbm, fundamental, product) for product in products]


def main(folder):
    measure.check_operating_point(folder)
    input_dbm = input_level(folder)
    columns = [column for pair in CHANNELS.values() for column in pair]
    run = measure.read_table(os.path.join(folder, "twotone.dat"), columns)
    time = run["scale"]
    start, stop = SETTLE, SETTLE + WINDOW

    results = {}
    moved_tone, moved_iip3 = 0.0, 0.0
    for channel, (positive, negative) in CHANNELS.items():
        value = run[positive] - run[negative]
        tones, products, iip3 = intercepts(time, value, start, stop, input_dbm)
        # the same figures from a window 50 ns earlier tell whether the record has settled
        early_tones, _, early_iip3 = intercepts(time, value, start - SHIFT, stop - SHIFT, input_dbm)
        moved_tone = max([moved_tone] + [abs(20.0 * math.log10(late / early)) for late, early in zip(tones, early_tones)])
        moved_iip3 = max([moved_iip3] + [abs(late - early) for late, early in zip(iip3, early_iip3)])
        results[channel] = tones, products, iip3

    measure.figure("settling_db", moved_iip3)
    if moved_tone > SETTLED_TONE_DB or moved_iip3 > SETTLED_IIP3_DB:
        raise measure.MeasureError(
            f"not settled: tones move by {moved_tone:.4f} dB and IIP3 by {moved_iip3:.3f} dB in 50 ns")

    measure.figure("tone_dbm", input_dbm)
    for channel, (tones, products, iip3) in results.items():
        measure.figure(f"{channel}_3mhz_mv", 1e3 * tones[0])
        measure.figure(f"{channel}_5mhz_mv", 1e3 * tones[1])
        measure.figure(f"{channel}_im3_1mhz_uv", 1e6 * products[0])
        measure.figure(f"{channel}_im3_7mhz_uv", 1e6 * products[1])
        measure.figure(f"iip3_{channel}_dbm", min(iip3))

    # worst of I and Q, for each product and overall
    low = min(results[channel][2][0] for channel in CHANNELS)
    high = min(results[channel][2][1] for channel in CHANNELS)
    measure.figure("iip3_low_dbm", low)
    measure.figure("iip3_high_dbm", high)
    measure.figure("iip3_dbm", min(low, high))


if __name__ == "__main__":
    measure.run_post(main, "twotone")
