"""Measurements shared by the Gurquad bench post-scripts."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_rows(path):
    """Header and rows of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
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
    return header, data


def read_table(path, columns):
    """Named columns of a wrdata file, with the sweep or time as scale."""
    header, data = read_rows(path)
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


def available_dbm(open_circuit, resistance):
    """Available power of a sine source in dBm, from its open-circuit amplitude."""
    if open_circuit <= 0 or resistance <= 0:
        raise MeasureError("available power of a non-physical source")
    return 10.0 * math.log10(open_circuit ** 2 / (8.0 * resistance) / 1e-3)


def intercept_dbm(input_dbm, fundamental, product):
    """Third-order intercept referred to the input, from one tone's and one product's output amplitudes."""
    if abs(fundamental) == 0 or abs(product) == 0:
        raise MeasureError("intercept of a zero amplitude")
    return input_dbm + 10.0 * math.log10(abs(fundamental) / abs(product))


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


def read_complex_table(path, columns):
    """Read an ngspice wrdata file of an AC run, each vector as a real and an imaginary column."""
    header, data = read_rows(path)
    table = {"scale": data[:, 0]}
    for column in columns:
        index = [number for number, name in enumerate(header) if name == column]
        if len(index) != 2 or index[1] != index[0] + 1:
            raise MeasureError(f"{path}: no complex column {column}")
        table[column] = data[:, index[0]] + 1j * data[:, index[1]]
    return table


def double_injection(x_voltage, y_voltage, injected, into_y):
    """Loop gain by Middlebrook's double injection at one break.

    The voltage run gives x_voltage on the side that drives the loop's input and y_voltage on
    the side that returns it; the current run injects the current injected at x, of which
    into_y flows into the y side."""
    voltage_ratio = -y_voltage / x_voltage
    current_ratio = into_y / (injected - into_y)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def loop_margin(frequency, gain):
    """Highest unity crossover and the worst phase margin of all crossings of a loop gain.

    The loop gain is taken with its feedback sign removed, so it starts near 0 deg."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs a rising frequency sweep")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain not finite or zero")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, so the feedback is positive")
    level = np.log(np.abs(gain))
    if level[0] <= 0.0:
        raise MeasureError("loop gain is below unity at the start of the sweep")
    if level[-1] >= 0.0:
        raise MeasureError("loop gain is above unity at the end of the sweep")
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    fraction = level[index] / (level[index] - level[index + 1])
    log_frequency = np.log(frequency)
    crossings = np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    margins = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(crossings[-1]), float(np.min(margins))


BOLTZMANN = 1.380649e-23
T0 = 290.0


def at_frequency(table, column, frequency):
    """The value of column in the one row of a sweep that lies at frequency."""
    index = np.nonzero(np.abs(table["scale"] - frequency) <= 1e-6 * frequency)[0]
    if index.size != 1:
        raise MeasureError(f"no single row at {frequency:g} Hz")
    return float(table[column][index[0]])


def input_resistance(time, voltage, current, frequency, start, stop):
    """Re(V/I) at one tone, with the current flowing into the port."""
    current_tone = tone(time, current, frequency, start, stop)
    if abs(current_tone) == 0:
        raise MeasureError("no current at the tone")
    return float((tone(time, voltage, frequency, start, stop) / current_tone).real)


def input_noise(output, referred, removed):
    """Input-referred density with some devices' output contributions taken out.

    output and referred are ngspice's onoise and inoise densities in V/rtHz, and removed
    holds the output densities of the devices to leave out."""
    if not output > 0 or not referred > 0:
        raise MeasureError("noise density not positive")
    rest = output ** 2 - sum(density ** 2 for density in removed)
    if not rest > 0:
        raise MeasureError("removed contributions exceed the output noise")
    return math.sqrt(rest) * referred / output


def ssb_noise_terms(feedback, switch, source, density, temp, temp0=T0):
    """SSB noise factor of the 25 % current-mode mixer by Eq. (10.5) of RFIC Design with
    Open-Source Tools, Chapter 10: the source, switch, feedback-resistor and op-amp terms.

    feedback, switch and source are RF, Rsw and RS in ohms, density is the op-amp's
    differential input noise in V/rtHz, temp is the circuit's and temp0 the source's in K."""
    if not (feedback > 0 and switch >= 0 and source > 0 and density >= 0 and temp > 0 and temp0 > 0):
        raise MeasureError("noise figure of a non-physical argument")
    fold = math.pi ** 2 / 4
    ratio = temp / temp0
    loop = source + switch
    source_term = fold
    switch_term = fold * ratio * switch / source
    feedback_term = ratio * math.pi ** 2 * loop ** 2 / (source * feedback)
    noise_gain = 1 + feedback / (4 * loop)
    converted = 4 * BOLTZMANN * temp0 * source * 2 / math.pi ** 2 * feedback ** 2 / loop ** 2
    amplifier_term = density ** 2 * noise_gain ** 2 / converted
    return source_term, switch_term, feedback_term, amplifier_term


def sink_noise_term(current, switch, source, temp0=T0):
    """Noise factor term of a current noise source at each TIA input, in A/rtHz.

    Such a source reaches the output through RF just as RF's own noise current does, so its
    term is the RF term of Eq. (10.5) with current squared in place of 4kT/RF."""
    if not (current >= 0 and switch >= 0 and source > 0 and temp0 > 0):
        raise MeasureError("noise figure of a non-physical argument")
    return current ** 2 * math.pi ** 2 * (source + switch) ** 2 / (4 * BOLTZMANN * temp0 * source)


def noise_figure_db(terms):
    return 10.0 * math.log10(sum(terms))


def value_at(time, value, at):
    """Value at one instant, interpolated; the instant must lie inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, value))


def printed_values(path, name):
    """Every value printed as "name = number" in a log, in order."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("=")
            if len(fields) != 2 or fields[0].strip() != name:
                continue
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            values.append(value)
    if not values:
        raise MeasureError(f"{path}: no {name}")
    return values


def check_operating_point(folder):
    """ngspice falls back to a transient operating point without an error; that run is void."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        if "transient op" in handle.read().lower():
            raise MeasureError("operating point failed and fell back to a transient one")


def run_post(main, bench):
    """Run a post-script's main on $SIGNOFF_DIR; a measurement error exits non-zero."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
