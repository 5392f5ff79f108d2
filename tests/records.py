import math

import numpy as np


def write_record(path, names, time, columns, digits=12):
    """Write a wrdata-style table: a header of vector names, then one row a time point."""
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in np.column_stack([time] + list(columns)):
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def ip3_amplitude(iip3_dbm):
    """Open-circuit amplitude of one tone at the intercept."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))


def cubic(time, iip3_dbm, tone_v, gain, lead_deg=0.0):
    """IF output of a memoryless cubic with tones at 3 and 5 MHz whose input intercept is iip3_dbm."""
    shift = math.radians(lead_deg)
    source = tone_v * (np.cos(2 * math.pi * 3e6 * time + shift) + np.cos(2 * math.pi * 5e6 * time + shift))
    return gain * (source - 4 / (3 * ip3_amplitude(iip3_dbm) ** 2) * source ** 3)
