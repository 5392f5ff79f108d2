"""Two-tone bench figures: output tones, third-order products, their slope and IIP3 at two levels."""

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

# A third-order product grows 3 dB for each dB of input; outside these slopes the figure is a bound.
SLOPE_RANGE = (2.5, 3.5)

# A settled record repeats every microsecond, so each product is the same in the window and in the
# window 50 ns earlier. Their difference at 1 and 7 MHz holds no product, only what the record
# itself gets wrong there (residual settling, step and interpolation error), and that is the floor.
# The even bins are no floor: the extracted core's asymmetry puts second- and fourth-order products
# there.
FLOOR_MARGIN_DB = 20.0


def record_name(level):
    return f"twotone_{level:g}.dat"


def input_levels(folder):
    """Available power of one tone at each level, from the amplitudes the deck printed, checked
    against the powers it set; two levels, rising."""
    log = os.path.join(folder, "run.log")
    amplitudes = measure.printed_values(log, "tone_mv")
    powers = measure.printed_values(log, "tone_dbm")
    if len(amplitudes) != 2 or len(powers) != 2:
        raise measure.MeasureError(
            f"{log}: {len(powers)} tone levels and {len(amplitudes)} amplitudes, two of each needed")
    if powers[1] <= powers[0]:
        raise measure.MeasureError(f"{log}: tone levels do not rise")
    levels = []
    for amplitude, power in zip(amplitudes, powers):
        input_dbm = measure.available_dbm(amplitude * 1e-3, SOURCE_RESISTANCE)
        if abs(input_dbm - power) > LEVEL_AGREEMENT_DB:
            raise measure.MeasureError(
                f"{amplitude:.4g} mV behind {SOURCE_RESISTANCE:g} ohm is {input_dbm:.3f} dBm, the deck set {power:.3f} dBm")
        levels.append((power, input_dbm))
    return levels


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


def floors(time, value, start, stop, shift=SHIFT):
    """The change of each product's bin between the window and one shift earlier."""
    return [abs(measure.tone(time, value, frequency, start, stop)
                - measure.tone(time, value, frequency, start - shift, stop - shift))
            for frequency in (PRODUCT_LOW, PRODUCT_HIGH)]


def slope(low_product, high_product, low_dbm, high_dbm):
    """Growth of a product in dB for each dB of input between two levels."""
    if low_product <= 0 or high_product <= 0 or high_dbm <= low_dbm:
        raise measure.MeasureError("slope of a zero product or of levels that do not rise")
    return 20.0 * math.log10(high_product / low_product) / (high_dbm - low_dbm)


def read_level(folder, input_dbm, record):
    """Tones, products, floors and IIP3 of I and Q from one level's record, and how far the
    figures move against a window 50 ns earlier."""
    columns = [column for pair in CHANNELS.values() for column in pair]
    run = measure.read_table(os.path.join(folder, record), columns)
    time = run["scale"]
    start, stop = SETTLE, SETTLE + WINDOW

    results = {}
    moved_tone, moved_iip3 = 0.0, 0.0
    for channel, (positive, negative) in CHANNELS.items():
        value = run[positive] - run[negative]
        tones, products, iip3 = intercepts(time, value, start, stop, input_dbm)
        early_tones, _, early_iip3 = intercepts(time, value, start - SHIFT, stop - SHIFT, input_dbm)
        moved_tone = max([moved_tone] + [abs(20.0 * math.log10(late / early)) for late, early in zip(tones, early_tones)])
        moved_iip3 = max([moved_iip3] + [abs(late - early) for late, early in zip(iip3, early_iip3)])
        results[channel] = tones, products, floors(time, value, start, stop), iip3
    return results, moved_tone, moved_iip3


def check_floor(power, results):
    for channel, (_, products, floor, _) in results.items():
        for frequency, product, level in zip((PRODUCT_LOW, PRODUCT_HIGH), products, floor):
            if product < level * 10 ** (FLOOR_MARGIN_DB / 20):
                raise measure.MeasureError(
                    f"at {power:g} dBm the {channel.upper()} product at {frequency / 1e6:g} MHz "
                    f"({1e6 * product:.3g} uV) is within {FLOOR_MARGIN_DB:g} dB of the record's floor ({1e6 * level:.3g} uV)")


def print_level(power, input_dbm, results):
    measure.figure("tone_dbm", input_dbm)
    for channel, (tones, products, floor, iip3) in results.items():
        measure.figure(f"{channel}_3mhz_mv", 1e3 * tones[0])
        measure.figure(f"{channel}_5mhz_mv", 1e3 * tones[1])
        measure.figure(f"{channel}_im3_1mhz_uv", 1e6 * products[0])
        measure.figure(f"{channel}_im3_7mhz_uv", 1e6 * products[1])
        measure.figure(f"{channel}_floor_1mhz_uv", 1e6 * floor[0])
        measure.figure(f"{channel}_floor_7mhz_uv", 1e6 * floor[1])
        measure.figure(f"iip3_{channel}_dbm", min(iip3))
    # worst of I and Q, for each product and overall
    low = min(results[channel][3][0] for channel in CHANNELS)
    high = min(results[channel][3][1] for channel in CHANNELS)
    measure.figure("iip3_low_dbm", low)
    measure.figure("iip3_high_dbm", high)
    measure.figure("iip3_level_dbm", min(low, high))
    return min(low, high)


def verdict(level_iip3, slopes):
    """IIP3 of the first level where every product grows as the cube; otherwise the lower of the
    two levels' figures, as a bound. Returns the value and whether it is a bound."""
    if len(level_iip3) != 2 or not slopes:
        raise measure.MeasureError("a verdict needs two levels and their slopes")
    if all(SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1] for value in slopes):
        return level_iip3[0], False
    return min(level_iip3), True


def main(folder):
    measure.check_operating_point(folder)
    levels = input_levels(folder)

    readings = []
    moved_tone, moved_iip3 = 0.0, 0.0
    for power, input_dbm in levels:
        results, tone_moved, iip3_moved = read_level(folder, input_dbm, record_name(power))
        moved_tone, moved_iip3 = max(moved_tone, tone_moved), max(moved_iip3, iip3_moved)
        readings.append((power, input_dbm, results))

    measure.figure("settling_db", moved_iip3)
    if moved_tone > SETTLED_TONE_DB or moved_iip3 > SETTLED_IIP3_DB:
        raise measure.MeasureError(
            f"not settled: tones move by {moved_tone:.4f} dB and IIP3 by {moved_iip3:.3f} dB in 50 ns")
    for power, _, results in readings:
        check_floor(power, results)

    level_iip3 = [print_level(power, input_dbm, results) for power, input_dbm, results in readings]

    # products' growth between the two levels
    (_, low_dbm, low_results), (_, high_dbm, high_results) = readings
    slopes = []
    for channel in CHANNELS:
        for index, frequency in enumerate(("1mhz", "7mhz")):
            value = slope(low_results[channel][1][index], high_results[channel][1][index], low_dbm, high_dbm)
            measure.figure(f"slope_{channel}_{frequency}", value)
            slopes.append(value)

    value, bound = verdict(level_iip3, slopes)
    measure.figure("iip3_bound", 1.0 if bound else 0.0)
    measure.figure("iip3_dbm", value)


if __name__ == "__main__":
    measure.run_post(main, "twotone")
