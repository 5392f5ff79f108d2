"""Measurements shared by the Gurquad bench post-scripts."""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named arrays."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    table = {}
    for column in columns:
        if column not in header:
            raise MeasureError(f"{path}: no column {column}")
        table[column] = data[:, header.index(column)]
    table["scale"] = data[:, 0]
    return table


def window(time, start, stop):
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return np.linspace(start, stop, 200001)[:-1]


def tone(time, value, frequency, start, stop):
    """Complex amplitude of one tone over a record that holds whole periods."""
    grid = window(time, start, stop)
    sampled = np.interp(grid, time, value)
    return 2.0 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid))


def average(time, value, start, stop):
    grid = window(time, start, stop)
    return float(np.mean(np.interp(grid, time, value)))


def gain_db(amplitude, source_amplitude):
    if source_amplitude <= 0 or amplitude == 0:
        raise MeasureError("gain of a zero amplitude")
    return 20.0 * math.log10(abs(amplitude) / source_amplitude)


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def phase_error_deg(in_phase, quadrature):
    """Q leads I by 90 deg for a tone above the LO; the error is an absolute value."""
    difference = math.degrees(np.angle(quadrature)) - math.degrees(np.angle(in_phase))
    return abs(wrap_deg(difference - 90.0))


def gain_error_db(in_phase, quadrature):
    return abs(20.0 * math.log10(abs(quadrature) / abs(in_phase)))


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_window(time, value, level, period, start, stop):
    """Mean share of the period for which value stays above level, pulses inside start to stop."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= stop:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError(f"no pulse above {level:.3f} V")
    return float(np.mean(widths)) / period


def edge_times(time, value, low, high, start, stop):
    """Mean 10-90 % rise and fall times between the levels low and high."""
    bottom = low + 0.1 * (high - low)
    top = low + 0.9 * (high - low)
    rise_start = crossings(time, value, bottom, True)
    rise_end = crossings(time, value, top, True)
    fall_start = crossings(time, value, top, False)
    fall_end = crossings(time, value, bottom, False)

    def spans(begins, ends):
        result = []
        for begin in begins[(begins >= start) & (begins < stop)]:
            later = ends[ends > begin]
            if later.size and later[0] <= stop:
                result.append(later[0] - begin)
        if not result:
            raise MeasureError("no full edge in the window")
        return float(np.mean(result))

    return spans(rise_start, rise_end), spans(fall_start, fall_end)


def turn_on_voltage(gate, current, on_gate, share=0.05):
    """Gate voltage at which the channel reaches share of its conductance at on_gate."""
    conductance = np.abs(current)
    if not gate[0] <= on_gate <= gate[-1]:
        raise MeasureError(f"sweep does not reach {on_gate} V")
    target = share * float(np.interp(on_gate, gate, conductance))
    if conductance[0] >= target:
        raise MeasureError("switch conducts at zero gate voltage")
    index = int(np.nonzero(conductance >= target)[0][0])
    return float(np.interp(target, conductance[index - 1:index + 1], gate[index - 1:index + 1]))


def worst(values, key=abs):
    """The value farthest out by key; the first of equals."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=key)


def corner_value(name, default=None):
    value = os.environ.get(name)
    if value is None:
        if default is None:
            raise MeasureError(f"{name} not set")
        return default
    return float(value)


def figure(name, value, unit=""):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
