"""Noise bench figures: SSB noise figure estimate by Eq. (10.5) with the simulated Rin."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TONE = 2.4e9 + 20e6
SETTLE = 15e-9
PERIOD_IF = 1.0 / 20e6
SPOT = 1e6
SOURCE_RESISTANCE = 50.0
KELVIN = 273.15
FEEDBACK = ["onoise_n.xnet.xrf_p.xr.nr1", "onoise_n.xnet.xrf_n.xr.nr1"]
SINK_PROBE = 1.0
RFX = "v(xdut.xfront.rfx)"


def main(folder, settle=SETTLE):
    temp = measure.corner_value("SIGNOFF_TEMP") + KELVIN
    measure.check_operating_point(folder)

    # OTA input noise at the spot frequency, RF taken out
    noise = measure.read_table(os.path.join(folder, "noise.dat"), ["onoise_spectrum", "inoise_spectrum"] + FEEDBACK)
    output = measure.at_frequency(noise, "onoise_spectrum", SPOT)
    referred = measure.at_frequency(noise, "inoise_spectrum", SPOT)
    removed = [measure.at_frequency(noise, name, SPOT) for name in FEEDBACK]
    density = measure.input_noise(output, referred, removed)

    # RF at the corner, from the admittance of one resistor
    probe = measure.read_table(os.path.join(folder, "rf.dat"), ["rf_real", "rf_imag"])
    admittance = complex(measure.at_frequency(probe, "rf_real", SPOT), measure.at_frequency(probe, "rf_imag", SPOT))
    if admittance == 0:
        raise measure.MeasureError("RF probe carries no current")
    feedback = (1.0 / admittance).real

    # Rin at the tone; i(vrf) flows out of the mixer's RF pin
    run = measure.read_table(os.path.join(folder, "rin.dat"), [RFX, "i(vrf)"])
    rin = measure.input_resistance(run["scale"], run[RFX], -run["i(vrf)"], TONE, settle, settle + PERIOD_IF)

    # sink noise current at one input; the probe reads both sinks, uncorrelated, across 1 ohm each
    sink = measure.read_table(os.path.join(folder, "sink.dat"), ["onoise_spectrum"])
    sink_current = measure.at_frequency(sink, "onoise_spectrum", SPOT) / SINK_PROBE / math.sqrt(2)
    if not sink_current > 0:
        raise measure.MeasureError("sink noise not positive")

    terms = measure.ssb_noise_terms(feedback, rin, SOURCE_RESISTANCE, density, temp)
    terms += (measure.sink_noise_term(sink_current, rin, SOURCE_RESISTANCE),)
    measure.figure("nf_ssb_db", measure.noise_figure_db(terms))
    measure.figure("en_nv", density * 1e9)
    measure.figure("sink_noise_pa", sink_current * 1e12)
    measure.figure("rin_ohm", rin)
    measure.figure("rf_ohm", feedback)


if __name__ == "__main__":
    measure.run_post(main, "noise")
