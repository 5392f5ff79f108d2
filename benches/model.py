"""Model bench: block runs at the corner, the fit, then the Verilog-A mixer against the transistors."""

import math
import os
import subprocess
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import twotone  # noqa: E402

ROOT = os.getcwd()
OSDI = ["build/model/switch.osdi", "build/model/ota.osdi"]
RECORD = "model/twotone_iip3.txt"

LO = 2.4e9
PERIOD_LO = 1.0 / LO
SOURCE = 0.01
SOURCE_RESISTANCE = 50.0
TONE_DBM = -25.0
GATES = ["g_ip", "g_qp", "g_in", "g_qn"]
CHANNELS = [("v(if_i_p)", "v(if_i_n)"), ("v(if_q_p)", "v(if_q_n)")]

# core transient: LO periods run, and the last two compared
CORE_PERIODS = 12
SETTLED_GATE = 2e-3
# The gates are replayed as Fourier series: a repeated PWL source puts breakpoints at every
# corner of every period, which costs steps and at some corners stops the run near 950 ns.
GATE_HARMONICS = 32
HIGH_LEVEL_LIMIT = 10e-3

# conductance sweep: rf and the I+ input this far either side of the input level
SWITCH_STEP = 2.5e-3

# windows of the model runs, as in the mixer, droop and two-tone benches
IF_HIGH = 20e6
IF_LOW = 1e6
SETTLE_HIGH = 55e-9
SETTLE_LOW = 150e-9
SHIFT_HIGH = 10e-9
SHIFT_LOW = 50e-9
SETTLED_HIGH_DB = 0.02
SETTLED_LOW_DB = 0.01
SETTLED_IIP3_DB = 0.1

# frequencies the OTA fits use
GAIN_FIT_TOP = 400e6
ADMITTANCE_FIT = (1e6, 100e6)
LIMIT_FIT_SHARE = 0.9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


# simulation

def spiceinit(model):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = [SPICEINIT] + [f"osdi {os.path.join(kit, name)}\n" for name in KIT_OSDI]
    if model:
        lines += [f"osdi {os.path.join(ROOT, path)}\n" for path in OSDI]
    return "".join(lines)


def absolute_includes(text):
    """The project's decks include by paths from its root; a run folder needs them whole."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            line = f".include {os.path.join(ROOT, fields[1])}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, name, body, model=False):
    """Run one deck in its own folder with the corner's header and cells; the run's errors fail it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(model))
    title, _, rest = body.partition("\n")
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(title + "\n" + header + absolute_includes(rest))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    # A singular matrix that gmin stepping gets past is only a warning; one that stops the
    # operating point shows as an abort or a fallback to a transient operating point.
    for line in text.lower().splitlines():
        for marker in ["error", "timestep too small", "singular matrix", "simulation(s) aborted"]:
            if marker in line and not (marker == "singular matrix" and line.startswith("warning:")):
                raise measure.MeasureError(f"{name}: '{marker}' in {log}")
    measure.check_operating_point(folder)
    return folder


# switch conductance

def conductance(overdrive, k, threshold, slope):
    """g(V) = k s ln(1 + exp((V - Vt)/s)), as in the switch's Verilog-A."""
    return k * slope * np.logaddexp(0.0, (overdrive - threshold) / slope)


def fit_conductance(overdrive, measured, floor=0.05):
    """k, Vt and s of the conductance curve, weighted so that the conducting part counts most."""
    overdrive = np.asarray(overdrive, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if overdrive.size < 10 or not np.all(np.isfinite(measured)) or measured.max() <= 0:
        raise measure.MeasureError("conductance sweep is empty or not finite")
    top = measured.max()
    keep = measured > 1e-3 * top
    if keep.sum() < 10:
        raise measure.MeasureError("conductance sweep never conducts")
    voltage, value = overdrive[keep], measured[keep]
    weight = 1.0 / (value + floor * top)

    # start from the straight line through the upper half
    upper = value > 0.5 * top
    slope0, intercept0 = np.polyfit(voltage[upper], value[upper], 1)
    start = [slope0, -intercept0 / slope0, 0.05]

    def residual(parameters):
        return weight * (conductance(voltage, *parameters) - value)

    result = optimize.least_squares(residual, start, bounds=([0, -1, 1e-3], [np.inf, 2, 0.5]), x_scale=[slope0, 0.1, 0.01])
    if not result.success:
        raise measure.MeasureError(f"conductance fit failed: {result.message}")
    k, threshold, slope = result.x
    error = np.max(np.abs(conductance(voltage, k, threshold, slope) - value)[upper]) / top
    return float(k), float(threshold), float(slope), float(error)


# OTA transfer and admittance

def open_loop(frequency, gain, pole1, pole2, pole3, zero, feedforward):
    """Gain over three poles, with the RZ zero and the feedforward zero (Hz, signed: below zero
    is the right half plane)."""
    s = 2j * math.pi * np.asarray(frequency) / (2 * math.pi)
    return (gain * (1 + s / zero) * (1 + s / feedforward)
            / ((1 + s / pole1) * (1 + s / pole2) * (1 + s / pole3)))


def fit_open_loop(frequency, response, top=GAIN_FIT_TOP):
    """Gain, poles and zeros against the OTA's loaded open-loop response, in log of the ratio.

    The dominant pole and the RZ zero alone leave the phase near crossover 30 deg short: the
    output pole, the pole of RZ with the first stage's capacitance and the feedforward zero
    through the second stage's gate-drain capacitance all sit within a few times crossover."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency <= top
    if keep.sum() < 10 or not np.all(np.isfinite(response)):
        raise measure.MeasureError("open-loop sweep is empty or not finite")
    frequency, response = frequency[keep], response[keep]
    gain0 = abs(response[0])
    if gain0 <= 1:
        raise measure.MeasureError("open-loop gain below one")
    below = np.nonzero(np.abs(response) < gain0 / math.sqrt(2))[0]
    if below.size == 0:
        raise measure.MeasureError("open-loop sweep does not reach the first pole")
    pole0 = frequency[below[0]]

    def unpack(parameters):
        return (math.exp(parameters[0]), math.exp(parameters[1]), math.exp(parameters[2]), math.exp(parameters[3]),
                1 / parameters[4], 1 / parameters[5])

    def residual(parameters):
        ratio = open_loop(frequency, *unpack(parameters)) / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    # the zeros can sit either side of the poles: start from a grid and keep the best
    best = None
    for zero in [3, 10, 30]:
        for pole in [50, 150, 500]:
            for feedforward in [-100, -300, -1000, 300]:
                start = [math.log(gain0), math.log(pole0), math.log(pole * 1e6), math.log(1.3 * pole * 1e6),
                         1 / (zero * pole0), 1 / (feedforward * 1e6)]
                try:
                    result = optimize.least_squares(residual, start, x_scale=[1, 1, 1, 1, 1e-8, 1e-9])
                except ValueError:
                    continue
                if result.success and (best is None or result.cost < best.cost):
                    best = result
    if best is None:
        raise measure.MeasureError("open-loop fit failed")
    gain, pole1, pole2, pole3, zero, feedforward = unpack(best.x)
    pole2, pole3 = sorted([pole2, pole3])
    error = float(np.max(np.abs(open_loop(frequency, gain, pole1, pole2, pole3, zero, feedforward) / response - 1)))
    return gain, pole1, pole2, pole3, zero, feedforward, error


def fit_capacitance(frequency, admittance, band=ADMITTANCE_FIT):
    """Capacitance that best carries the imaginary part of an admittance over a band."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if keep.sum() < 3:
        raise measure.MeasureError("admittance sweep misses the fit band")
    omega = 2 * math.pi * frequency[keep]
    susceptance = admittance[keep].imag
    return float(np.sum(omega * susceptance) / np.sum(omega * omega))


def fit_cmfb(frequency, response):
    """CMFB loop gain and pole from the closed-loop response of the output common mode to vcm.

    With a loop gain a/(1 + s/w) that response is a/(1 + a) over 1 + s/(w (1 + a))."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    level = abs(response[0])
    if not 0 < level < 1:
        raise measure.MeasureError(f"output common mode follows vcm by {level:.4f}")
    gain = level / (1 - level)
    below = np.nonzero(np.abs(response) < level / math.sqrt(2))[0]
    if below.size == 0:
        raise measure.MeasureError("vcm sweep does not reach the CMFB bandwidth")
    index = below[0]
    # interpolate the -3 dB point on a log scale
    low, high = abs(response[index - 1]), abs(response[index])
    target = level / math.sqrt(2)
    fraction = (math.log(low) - math.log(target)) / (math.log(low) - math.log(high))
    bandwidth = math.exp(math.log(frequency[index - 1]) + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return gain, bandwidth / (1 + gain)


def limited(x, up, down, sharpness=1.0):
    """The OTA's output limit, as in its Verilog-A: x (tanh(v)/v)^(1/n) with v = |x/swing|^n."""
    x = np.asarray(x, dtype=float)
    swing = np.where(x > 0, up, down)
    v = np.maximum(np.abs(x / swing) ** sharpness, 1e-300)
    return x * (np.tanh(v) / v) ** (1.0 / sharpness)


def fit_limits(differential, outputs_p, outputs_n, cm_gain, share=LIMIT_FIT_SHARE):
    """Offset, the DC gain at the centre, the swings above and below the common mode and the limit's sharpness
    from the open-loop DC transfer.

    The differential output carries the odd part of the two sides, the common mode, reduced
    by the CMFB, the even part. A plain tanh bends the middle of this OTA's transfer far more
    than the transistors do, which costs the model several dB of IIP3, so the sharpness is fitted."""
    differential = np.asarray(differential, dtype=float)
    outputs_p = np.asarray(outputs_p, dtype=float)
    outputs_n = np.asarray(outputs_n, dtype=float)
    difference = outputs_p - outputs_n
    common = (outputs_p + outputs_n) / 2
    if not (np.all(np.isfinite(difference)) and np.all(np.diff(differential) > 0)):
        raise measure.MeasureError("DC transfer is not a rising sweep of finite values")
    span = min(difference.max(), -difference.min())
    if span <= 0:
        raise measure.MeasureError("DC transfer does not cross zero")
    keep = np.abs(difference) <= share * span
    if keep.sum() < 20:
        raise measure.MeasureError("DC transfer has too few points in its fit range")
    if not np.all(np.diff(difference[keep]) > 0):
        raise measure.MeasureError("DC transfer is not monotonic in its fit range")
    centre = float(np.interp(0.0, difference[keep], differential[keep]))
    common0 = float(np.interp(centre, differential, common))
    slope = np.gradient(difference, differential)
    gain0 = float(np.interp(centre, differential, slope))

    def unpack(parameters):
        return (parameters[0] * 1e-6, gain0, math.exp(parameters[1]), math.exp(parameters[2]),
                1.0 + math.exp(parameters[3]))

    def residual(parameters):
        offset, gain, up, down, sharpness = unpack(parameters)
        half = gain * (differential[keep] - offset) / 2
        positive, negative = limited(half, up, down, sharpness), limited(-half, up, down, sharpness)
        model_difference = positive - negative
        model_common = common0 + (positive + negative) / 2 / (1 + cm_gain)
        return np.concatenate([(model_difference - difference[keep]) / span, (model_common - common[keep]) / span])

    best = None
    for sharpness in [1.01, 2.0, 4.0]:
        start = [centre * 1e6, math.log(span / 2), math.log(span / 2), math.log(sharpness - 1.0)]
        result = optimize.least_squares(residual, start, x_scale=[1e2, 0.1, 0.1, 0.1])
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise measure.MeasureError("limit fit failed")
    offset, gain, up, down, sharpness = unpack(best.x)
    error = float(np.max(np.abs(residual(best.x)[: keep.sum()])))
    return offset, gain, up, down, sharpness, error


# gate waveforms

def gate_period(time, value, period, periods):
    """The last whole LO period of a gate node, checked against the period before it."""
    last = np.linspace((periods - 1) * period, periods * period, 401)
    before = last - period
    if time[0] > before[0] or time[-1] < last[-1] * (1 - 1e-9):
        raise measure.MeasureError("core record is shorter than its periods")
    last_value = np.interp(last, time, value)
    before_value = np.interp(before, time, value)
    moved = float(np.max(np.abs(last_value - before_value)))
    if moved > SETTLED_GATE:
        raise measure.MeasureError(f"gate waveform not periodic: moves by {1e3 * moved:.1f} mV in one LO period")
    return last - last[0], last_value


def harmonics(value, count=GATE_HARMONICS):
    """Fourier coefficients (mean, cosine, sine) of one period sampled evenly, its last sample
    closing the period."""
    samples = np.asarray(value, dtype=float)[:-1]
    spectrum = np.fft.rfft(samples) / samples.size
    if count >= spectrum.size:
        raise measure.MeasureError("too few samples for the gate harmonics")
    return float(spectrum[0].real), 2 * spectrum[1:count + 1].real, -2 * spectrum[1:count + 1].imag


def fourier_source(name, node, value, period):
    """A behavioural source that repeats one period as its Fourier series."""
    mean, cosine, sine = harmonics(value)
    terms = [f"{mean:.9g}"]
    for order, (a, b) in enumerate(zip(cosine, sine), start=1):
        phase = f"{2 * math.pi * order / period:.15e}*time"
        terms.append(f"{a:+.9g}*cos({phase}) {b:+.9g}*sin({phase})")
    return f"{name} {node} vss v=" + "\n+ ".join(terms)


def high_level(value):
    """Mean of the samples in the top tenth of the swing."""
    value = np.asarray(value, dtype=float)
    top = value.max() - 0.1 * (value.max() - value.min())
    return float(np.mean(value[value >= top]))


# records and figures

def recorded_iip3(path, corner):
    """The transistor two-tone IIP3 of one corner from the committed record."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                if len(fields) != 2:
                    raise ValueError("two fields expected")
                values[fields[0]] = float(fields[1])
            except ValueError as error:
                raise measure.MeasureError(f"{path}:{number}: {error}") from None
    if corner not in values:
        raise measure.MeasureError(f"{path}: no record for {corner}")
    return values[corner]


def channel_gains(folder, name, frequency, settle, shift, settled_db):
    """Conversion gain of I and Q over one IF period, with the settling check of the benches."""
    columns = [column for pair in CHANNELS for column in pair]
    run = measure.read_table(os.path.join(folder, f"{name}.dat"), columns)
    time = run["scale"]
    start, stop = settle, settle + 1.0 / frequency
    gains = []
    for positive, negative in CHANNELS:
        value = run[positive] - run[negative]
        gain = measure.gain_db(measure.tone(time, value, frequency, start, stop), SOURCE)
        early = measure.gain_db(measure.tone(time, value, frequency, start - shift, stop - shift), SOURCE)
        if abs(gain - early) > settled_db:
            raise measure.MeasureError(f"{name}: not settled, gain moves by {abs(gain - early):.4f} dB")
        gains.append(gain)
    return gains, run


def model_iip3(folder):
    columns = [column for pair in CHANNELS for column in pair]
    run = measure.read_table(os.path.join(folder, "twotone.dat"), columns)
    time = run["scale"]
    start, stop = twotone.SETTLE, twotone.SETTLE + twotone.WINDOW
    worst = math.inf
    for positive, negative in CHANNELS:
        value = run[positive] - run[negative]
        _, _, late = twotone.intercepts(time, value, start, stop, TONE_DBM)
        _, _, early = twotone.intercepts(time, value, start - twotone.SHIFT, stop - twotone.SHIFT, TONE_DBM)
        if max(abs(a - b) for a, b in zip(late, early)) > SETTLED_IIP3_DB:
            raise measure.MeasureError("model two-tone run not settled")
        worst = min([worst] + late)
    return worst


# decks

SUPPLIES = """
vdd vdd 0 {vdd}
iref vdd ibias 50u
rref vdd ibias 1meg
cref vdd ibias 1p
vcm_src vcm_in 0 dc 0.3 ac 0
rcm vcm_in vcm 10k
ren vdd en 1k
xbias ibias en ib_i ib_q vdd 0 bias
"""

OTA_AC = """* OTA block run: loop closed through RF at DC only, AC drive at the inputs
.include circuits/ota.spice
.include circuits/tia.spice
.options itl1=500
""" + SUPPLIES + """
xota in_p in_n out_p out_n vcm ib_i vdd 0 ota
xnet fb_p fb_n out_p out_n 0 tia_network
xload out_p out_n 0 bench_load
.include benches/sources.spice
cground_p fb_p 0 1
cground_n fb_n 0 1
vdrive_p in_p fb_p dc 0 ac 0
vdrive_n in_n fb_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
print v(in_p) v(in_n) v(out_p) v(out_n) i(vdrive_p) i(vdrive_n) > op.txt
alter vdrive_p acmag=1
ac dec 40 10k 1g
wrdata drive_p.dat v(out_p) v(out_n) i(vdrive_p) i(vdrive_n)
alter vdrive_p acmag=0
alter vdrive_n acmag=1
ac dec 40 10k 1g
wrdata drive_n.dat v(out_p) v(out_n) i(vdrive_p) i(vdrive_n)
alter vdrive_n acmag=0
alter vcm_src acmag=1
ac dec 40 10k 1g
wrdata cmfb.dat v(out_p) v(out_n)
.endc
.end
"""

OTA_DC = """* OTA block run: open-loop DC transfer, inputs held at the TIA's own levels
.include circuits/ota.spice
.include circuits/tia.spice
.include benches/sources.spice
.options itl1=500
""" + SUPPLIES + """
xota in_p in_n out_p out_n vcm ib_i vdd 0 ota
xnet in_p in_n out_p out_n 0 tia_network
xload out_p out_n 0 bench_load
vcommon common 0 @input_level@
vsweep in_p common dc 0
einv in_n common in_p common -1

.control
set wr_singlescale
set wr_vecnames
dc vsweep @sweep_low@ @sweep_high@ @sweep_step@
wrdata transfer.dat v(in_p) v(in_n) v(out_p) v(out_n)
.endc
.end
"""

SWITCH_DC = """* Switch block run: I+ conductance against its gate through the core's own ports
* lo_i_p and lo_q_n are tied to vdd_lo and the others to vss, so only the I+ driver is high and
* its inverter holds g_ip at vdd_lo; sweeping vdd_lo sweeps that gate.
vddlo vdd_lo 0 @vddlo@
xcore rf vdd_lo 0 0 vdd_lo x_ip x_in x_qp x_qn vdd_lo 0 switch_core
vrf rf 0 @rf_level@
vx_ip x_ip 0 @x_level@
vx_in x_in 0 @input_level@
vx_qp x_qp 0 @input_level@
vx_qn x_qn 0 @input_level@
.save v(xcore.g_ip) i(vx_ip)

.control
set wr_singlescale
set wr_vecnames
dc vddlo 0 @sweep_top@ 5m
wrdata switch.dat v(xcore.g_ip) i(vx_ip)
.endc
.end
"""

CORE_TRAN = """* Core block run: gate waveforms with the bench LO, inputs held at the TIA's level
.include circuits/gurquad.spice
.include benches/sources.spice
.param flo=2.4g tlo={1/flo} tedge=30p
vddlo vdd_lo 0 @vddlo@
rrf rf 0 50
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo
xfront rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo 0 gurquad_front
vx_ip x_ip 0 @input_level@
vx_in x_in 0 @input_level@
vx_qp x_qp 0 @input_level@
vx_qn x_qn 0 @input_level@
.save v(xfront.xcore.g_ip) v(xfront.xcore.g_qp) v(xfront.xcore.g_in) v(xfront.xcore.g_qn)

.control
set wr_singlescale
set wr_vecnames
tran 1p @stop@ 0 1p
wrdata core.dat v(xfront.xcore.g_ip) v(xfront.xcore.g_qp) v(xfront.xcore.g_in) v(xfront.xcore.g_qn)
.endc
.end
"""

MODEL_TOP = """.include model/gurquad_model.spice
.include circuits/ota.spice
.include circuits/tia.spice
.include benches/sources.spice
.model gurquad_switch_fit gurquad_switch @switch@
.model gurquad_ota_fit gurquad_ota @ota@

.subckt gurquad_model rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo vss
* gate waveforms, one LO period of the core's block run repeated
@gates@
xfront rf x_ip x_in x_qp x_qn g_ip g_qp g_in g_qn vss model_front
xtia_i x_ip x_in if_i_p if_i_n vcm vss model_tia
xtia_q x_qp x_qn if_q_p if_q_n vcm vss model_tia
xbias ibias en ib_i ib_q vdd vss bias
.ends gurquad_model

.param flo=2.4g tlo={1/flo} tedge=30p
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k
* The model replays its gates, so its LO inputs are held low. A running bench LO would put its
* edges a rounding error away from the replayed ones and stop the run with a too small timestep.
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_low
xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad_model
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load
"""

MODEL_TONE = """* Gurquad model: tone at LO + @offset_mhz@ MHz
@top@
vrf rf_src 0 sin(0 10m @frequency@)
rrf rf_src rf 50
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) @saves@

.control
set wr_singlescale
set wr_vecnames
tran 1p @stop@ @start@ 2p
wrdata @name@.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) @saves@
.endc
.end
"""

MODEL_TWOTONE = """* Gurquad model: tones at LO + 3 and LO + 5 MHz, -25 dBm each
@top@
.param vtone={2*sqrt(2*50*1e-3*pwr(10, -2.5))}
vrf_low rf_src rf_mid sin(0 {vtone} {flo+3meg})
vrf_high rf_mid 0 sin(0 {vtone} {flo+5meg})
rrf rf_src rf 50
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set wr_singlescale
set wr_vecnames
tran 1p 1150n 90n 2p
wrdata twotone.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.endc
.end
"""


def fill(template, **values):
    """A deck from its template, each @name@ replaced; ngspice's own braces are left alone."""
    for name, value in values.items():
        template = template.replace(f"@{name}@", str(value))
    if "@" in template:
        raise measure.MeasureError("deck template has an unfilled field")
    return template


def card(parameters):
    return " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def read_op(folder):
    """Values that the OTA deck printed at its operating point."""
    path = os.path.join(folder, "op.txt")
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2:
                try:
                    values[fields[0].strip()] = float(fields[1])
                except ValueError:
                    raise measure.MeasureError(f"{path}: garbled line {line.strip()}") from None
    for name in ["v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "i(vdrive_p)", "i(vdrive_n)"]:
        if name not in values:
            raise measure.MeasureError(f"{path}: no {name}")
    return values


# the bench

def fit_ota(folder):
    op = read_op(folder)
    columns = ["v(out_p)", "v(out_n)", "i(vdrive_p)", "i(vdrive_n)"]
    drive_p = measure.read_complex_table(os.path.join(folder, "drive_p.dat"), columns)
    drive_n = measure.read_complex_table(os.path.join(folder, "drive_n.dat"), columns)
    cmfb = measure.read_complex_table(os.path.join(folder, "cmfb.dat"), ["v(out_p)", "v(out_n)"])
    frequency = drive_p["scale"]
    if drive_n["scale"].size != frequency.size or cmfb["scale"].size != frequency.size:
        raise measure.MeasureError("OTA AC runs differ in their sweeps")

    # one input driven at a time; the differential drive is half the difference, the common
    # drive the sum, and the current into an input is minus its source's current
    differential = {name: (drive_p[name] - drive_n[name]) / 2 for name in columns}
    common = {name: drive_p[name] + drive_n[name] for name in columns}
    response = differential["v(out_p)"] - differential["v(out_n)"]
    gain, pole1, pole2, pole3, zero, feedforward, gain_error = fit_open_loop(frequency, response)
    into_p_common = -common["i(vdrive_p)"]
    cin_cm = fit_capacitance(frequency, into_p_common)
    # with in_p at +1/2 and in_n at -1/2, in_p takes Ycm/2 to vss and Ydm across
    cin_dm = fit_capacitance(frequency, -differential["i(vdrive_p)"] - 0.5 * into_p_common)
    cm_gain, cm_pole = fit_cmfb(cmfb["scale"], (cmfb["v(out_p)"] + cmfb["v(out_n)"]) / 2)

    return {
        "input_level": (op["v(in_p)"] + op["v(in_n)"]) / 2,
        "output_common": (op["v(out_p)"] + op["v(out_n)"]) / 2,
        "offset": op["v(in_p)"] - op["v(in_n)"],
        "sink_p": -op["i(vdrive_p)"],
        "sink_n": -op["i(vdrive_n)"],
        "gain": gain, "pole1": pole1, "pole2": pole2, "pole3": pole3, "zero": zero, "feedforward": feedforward,
        "gain_fit_error": gain_error,
        "cin_cm": cin_cm, "cin_dm": cin_dm, "cm_gain": cm_gain, "cm_pole": cm_pole,
    }


def main(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise measure.MeasureError("SIGNOFF_CORNER not set")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.exists(os.environ.get(name, "")):
            raise measure.MeasureError(f"{name} missing")
    for path in OSDI:
        if not os.path.exists(os.path.join(ROOT, path)):
            raise measure.MeasureError(f"{path} missing: run make model")
    vddlo = measure.corner_value("SIGNOFF_VDDLO")
    recorded = recorded_iip3(os.path.join(ROOT, RECORD), corner)

    # OTA: AC runs and operating point
    ota_folder = simulate(os.path.join(folder, "ota_ac"), "ota_ac", OTA_AC)
    ota = fit_ota(ota_folder)
    input_level = ota["input_level"]

    # OTA: open-loop DC transfer around its offset, for the limits
    span = 4.0 / ota["gain"]
    dc_folder = simulate(os.path.join(folder, "ota_dc"), "ota_dc", fill(OTA_DC, 
        input_level=input_level, sweep_low=(ota["offset"] - span) / 2, sweep_high=(ota["offset"] + span) / 2, sweep_step=span / 2000))
    transfer = measure.read_table(os.path.join(dc_folder, "transfer.dat"), ["v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"])
    offset, dc_gain, swing_up, swing_down, sharpness, limit_error = fit_limits(
        transfer["v(in_p)"] - transfer["v(in_n)"], transfer["v(out_p)"], transfer["v(out_n)"], ota["cm_gain"])

    # switch: conductance against overdrive with its source at the input level
    sweep_top = max(1.4, vddlo + 0.1)
    switch_folder = simulate(os.path.join(folder, "switch"), "switch", fill(SWITCH_DC, 
        vddlo=vddlo, rf_level=input_level + SWITCH_STEP, x_level=input_level - SWITCH_STEP,
        input_level=input_level, sweep_top=sweep_top))
    sweep = measure.read_table(os.path.join(switch_folder, "switch.dat"), ["v(xcore.g_ip)", "i(vx_ip)"])
    overdrive = sweep["v(xcore.g_ip)"] - input_level
    measured = np.abs(sweep["i(vx_ip)"]) / (2 * SWITCH_STEP)
    k, threshold, slope, conductance_error = fit_conductance(overdrive, measured)

    # core: gate waveforms at the corner
    core_folder = simulate(os.path.join(folder, "core"), "core", fill(CORE_TRAN, 
        vddlo=vddlo, input_level=input_level, stop=CORE_PERIODS * PERIOD_LO * 1.0001))
    core = measure.read_table(os.path.join(core_folder, "core.dat"), [f"v(xfront.xcore.{gate})" for gate in GATES])
    gates, levels = [], {}
    for gate in GATES:
        time, value = gate_period(core["scale"], core[f"v(xfront.xcore.{gate})"], PERIOD_LO, CORE_PERIODS)
        levels[gate] = high_level(value)
        gates.append(fourier_source(f"bgate_{gate[2:]}", gate, value, PERIOD_LO))

    # the fitted model
    switch = {"k": k, "vt": threshold, "slope": slope}
    # the model's common mode with vcm at zero, so that it settles where the transistors' does
    cm_offset = ota["output_common"] * (1 + ota["cm_gain"]) - ota["cm_gain"] * 0.3
    model_ota = {
        "gain": ota["gain"], "pole1": ota["pole1"], "pole2": ota["pole2"], "pole3": ota["pole3"],
        "zero": ota["zero"], "feedforward": ota["feedforward"],
        "swing_up": swing_up, "swing_down": swing_down, "sharpness": sharpness,
        "cm_gain": ota["cm_gain"], "cm_pole": ota["cm_pole"], "cm_offset": cm_offset,
        "cin_cm": max(ota["cin_cm"], 0.0), "cin_dm": max(ota["cin_dm"], 0.0),
        "sink_p": ota["sink_p"], "sink_n": ota["sink_n"],
    }
    top = fill(MODEL_TOP, switch=card(switch), ota=card(model_ota), gates="\n".join(gates))

    # model runs
    saves = " ".join(f"v(xdut.{gate})" for gate in GATES)
    high_folder = simulate(os.path.join(folder, "model_20mhz"), "model_20mhz", fill(MODEL_TONE, 
        offset_mhz=20, top=top, frequency=LO + IF_HIGH, stop="105n", start="0", name="model_20mhz", saves=saves), model=True)
    model_high, high_run = channel_gains(high_folder, "model_20mhz", IF_HIGH, SETTLE_HIGH, SHIFT_HIGH, SETTLED_HIGH_DB)
    worst_level = 0.0
    for gate in GATES:
        start = SETTLE_HIGH
        stop = start + 10 * PERIOD_LO
        grid = np.linspace(start, stop, 4001)
        replayed = high_level(np.interp(grid, high_run["scale"], measure.read_table(
            os.path.join(high_folder, "model_20mhz.dat"), [f"v(xdut.{gate})"])[f"v(xdut.{gate})"]))
        worst_level = max(worst_level, abs(replayed - levels[gate]))
    if worst_level > HIGH_LEVEL_LIMIT:
        raise measure.MeasureError(f"model gate high level is {1e3 * worst_level:.1f} mV from the core's block run")

    low_folder = simulate(os.path.join(folder, "model_1mhz"), "model_1mhz", fill(MODEL_TONE, 
        offset_mhz=1, top=top, frequency=LO + IF_LOW, stop="1150n", start="90n", name="model_1mhz", saves=""), model=True)
    model_low, _ = channel_gains(low_folder, "model_1mhz", IF_LOW, SETTLE_LOW, SHIFT_LOW, SETTLED_LOW_DB)

    tones_folder = simulate(os.path.join(folder, "model_twotone"), "twotone", fill(MODEL_TWOTONE, top=top), model=True)
    iip3 = model_iip3(tones_folder)

    # transistor mixer, the mixer bench's own deck and post-script
    with open(os.path.join(ROOT, "benches/mixer.sp")) as handle:
        mixer_folder = simulate(os.path.join(folder, "mixer"), "mixer", handle.read())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches/mixer.py")], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=mixer_folder), capture_output=True, text=True)
    with open(os.path.join(mixer_folder, "post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"mixer post-script failed: {result.stderr.strip()}")
    transistor = []
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name == "gain_db":
            transistor.append(float(value))
    if len(transistor) != 2:
        raise measure.MeasureError("mixer post-script gave no gain for I and Q")

    # figures
    for gain in model_high:
        measure.figure("model_gain_db", gain)
    for gain in transistor:
        measure.figure("transistor_gain_db", gain)
    measure.figure("gain_error_db", max(abs(m - t) for m, t in zip(model_high, transistor)))
    for gain in model_low:
        measure.figure("model_gain_1mhz_db", gain)
    measure.figure("if_droop_db", max(abs(high - low) for high, low in zip(model_high, model_low)))
    measure.figure("iip3_dbm", iip3)
    measure.figure("recorded_iip3_dbm", recorded)
    measure.figure("iip3_difference_db", iip3 - recorded)

    measure.figure("input_level_v", input_level)
    measure.figure("sink_p_ua", 1e6 * ota["sink_p"])
    measure.figure("sink_n_ua", 1e6 * ota["sink_n"])
    measure.figure("switch_k_ms_per_v", 1e3 * k)
    measure.figure("switch_vt_v", threshold)
    measure.figure("switch_slope_mv", 1e3 * slope)
    measure.figure("switch_fit_error_pct", 100 * conductance_error)
    for gate in GATES:
        measure.figure(f"gate_high_{gate[2:]}_v", levels[gate])
    measure.figure("gate_level_error_mv", 1e3 * worst_level)
    measure.figure("ota_gain_db", 20 * math.log10(ota["gain"]))
    measure.figure("ota_pole1_khz", 1e-3 * ota["pole1"])
    measure.figure("ota_pole2_mhz", 1e-6 * ota["pole2"])
    measure.figure("ota_pole3_mhz", 1e-6 * ota["pole3"])
    measure.figure("ota_zero_mhz", 1e-6 * ota["zero"])
    measure.figure("ota_feedforward_mhz", 1e-6 * ota["feedforward"])
    measure.figure("ota_gain_fit_error_pct", 100 * ota["gain_fit_error"])
    measure.figure("cin_cm_pf", 1e12 * ota["cin_cm"])
    measure.figure("cin_dm_pf", 1e12 * ota["cin_dm"])
    measure.figure("cm_gain", ota["cm_gain"])
    measure.figure("cm_pole_mhz", 1e-6 * ota["cm_pole"])
    measure.figure("output_common_v", ota["output_common"])
    measure.figure("ota_offset_uv", 1e6 * offset)
    measure.figure("swing_up_v", swing_up)
    measure.figure("swing_down_v", swing_down)
    measure.figure("limit_sharpness", sharpness)
    measure.figure("ota_dc_gain_db", 20 * math.log10(dc_gain))
    measure.figure("limit_fit_error_pct", 100 * limit_error)


if __name__ == "__main__":
    measure.run_post(main, "model")
