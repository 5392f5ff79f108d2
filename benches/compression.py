"""Compression bench figures: gain against input level and the input 1 dB compression point."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LO = 2.4e9
IF = 20e6
RF = LO + IF
SOURCE_RESISTANCE = 50.0
# After 55 ns the gain at -9 dBm still moved by 0.051 dB (ss_hot) and 0.053 dB (ff_cold) in 10 ns
# (make compression, extracted core), so every level now settles for 105 ns.
SETTLE = 105e-9
SHIFT = 10e-9
PERIOD_IF = 1.0 / IF
# The curve falls about 0.7 dB per dB near the point, so 0.05 dB of drift moves it by less than 0.1 dB.
SETTLED_DB = 0.05
LEVEL_AGREEMENT_DB = 0.01
SMALL_SIGNAL_DB = 0.05
COMPRESSION_DB = 1.0
CHANNELS = {"i": ("v(if_i_p)", "v(if_i_n)"), "q": ("v(if_q_p)", "v(if_q_n)")}


def record_name(level):
    return f"compression_{level:g}.dat"


def levels_printed(folder):
    """The tone levels the deck stepped through, in order; at least four, rising."""
    levels = measure.printed_values(os.path.join(folder, "run.log"), "tone_dbm")
    if len(levels) < 4:
        raise measure.MeasureError(f"only {len(levels)} tone levels, four or more needed")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise measure.MeasureError("tone levels do not rise")
    return levels


def level_gains(folder, level):
    """Available power of the source, and the gain of I and Q with its drift over 10 ns, at one level."""
    columns = ["v(rf_src)"] + [column for pair in CHANNELS.values() for column in pair]
    run = measure.read_table(os.path.join(folder, record_name(level)), columns)
    time = run["scale"]
    start, stop = SETTLE, SETTLE + PERIOD_IF

    # the source's own amplitude, so a level the deck failed to set shows
    source = abs(measure.tone(time, run["v(rf_src)"], RF, start, stop))
    input_dbm = measure.available_dbm(source, SOURCE_RESISTANCE)
    if abs(input_dbm - level) > LEVEL_AGREEMENT_DB:
        raise measure.MeasureError(f"the record at {level:g} dBm holds a source of {input_dbm:.3f} dBm")

    gains, drifts = {}, {}
    for channel, (positive, negative) in CHANNELS.items():
        value = run[positive] - run[negative]
        gains[channel] = measure.gain_db(measure.tone(time, value, IF, start, stop), source)
        early = measure.gain_db(measure.tone(time, value, IF, start - SHIFT, stop - SHIFT), source)
        drifts[channel] = abs(gains[channel] - early)
    return input_dbm, gains, drifts


def compression_point(inputs, gains):
    """Input level at which the gain first falls 1 dB below its small-signal value, and the index
    of the first level past it.

    The two lowest levels must agree within 0.05 dB, and the lowest sets the small-signal gain.
    The point is interpolated linearly between the levels on either side."""
    if len(inputs) != len(gains) or len(inputs) < 3:
        raise measure.MeasureError("compression needs three levels or more")
    small = gains[0]
    if abs(gains[1] - small) > SMALL_SIGNAL_DB:
        raise measure.MeasureError(
            f"the two lowest levels differ by {abs(gains[1] - small):.3f} dB, so neither is small-signal")
    drops = [small - gain for gain in gains]
    for index in range(1, len(drops)):
        if drops[index] >= COMPRESSION_DB:
            low, high = drops[index - 1], drops[index]
            fraction = (COMPRESSION_DB - low) / (high - low)
            return inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1]), index
    raise measure.MeasureError(
        f"the gain falls only {max(drops):.2f} dB up to {inputs[-1]:.1f} dBm, short of 1 dB")


def check_settled(inputs, drifts, last):
    """Every level up to the first one past the point must have settled; deeper ones only draw the curve."""
    for index in range(last + 1):
        if drifts[index] > SETTLED_DB:
            raise measure.MeasureError(
                f"not settled at {inputs[index]:.1f} dBm: the gain moves by {drifts[index]:.3f} dB in 10 ns")


def curve(folder):
    """Input levels, and the gains and drifts of I and Q at each."""
    inputs = []
    gains = {channel: [] for channel in CHANNELS}
    drifts = {channel: [] for channel in CHANNELS}
    for level in levels_printed(folder):
        input_dbm, level_gain, level_drift = level_gains(folder, level)
        inputs.append(input_dbm)
        for channel in CHANNELS:
            gains[channel].append(level_gain[channel])
            drifts[channel].append(level_drift[channel])
    return inputs, gains, drifts


def main(folder):
    measure.check_operating_point(folder)
    inputs, gains, drifts = curve(folder)
    points = {}
    for channel in CHANNELS:
        points[channel], last = compression_point(inputs, gains[channel])
        check_settled(inputs, drifts[channel], last)

    for index, input_dbm in enumerate(inputs):
        measure.figure("input_dbm", input_dbm)
        for channel in CHANNELS:
            measure.figure(f"gain_{channel}_db", gains[channel][index])
    for channel in CHANNELS:
        measure.figure(f"small_signal_{channel}_db", gains[channel][0])
        measure.figure(f"p1db_{channel}_dbm", points[channel])
    measure.figure("p1db_dbm", min(points.values()))


if __name__ == "__main__":
    measure.run_post(main, "compression")
