# Gurquad datasheet

Gurquad converts a 2.4 GHz RF input to a low IF in quadrature. The RF current from a 50 ohm
source passes CC (20 pF) onto the RF node, where four nMOS switches (64/0.13 um each) take
turns to steer it into the I+, Q+, I- and Q- inputs of two TIAs. Each switch is closed for a
quarter of the LO period by its own NAND2 and inverter, fed from quadrature 50 % square waves.
Each TIA holds its inputs at a virtual ground near 0.2 V, set by a 0.23 mA sink at each input,
and turns the commutated current into a differential IF voltage across RF (426 ohm rppd) with
CF (3.8 pF) in parallel. The outputs sit at 0.3 V. For a tone
above the LO, Q leads I by 90 deg.

The row-by-row results over corners and mismatch are in the README. This page gives the curves
and the block figures behind them. The tables and plots below still come from the first cut (no input sinks, RF 470 ohm, first
OTA sizes), from the clean-clone CI run of `signoff run signoff/gurquad.toml` on the schematic
(estimated wire loads, no layout), and have not been redrawn for the present design. The README
holds the present figures. The two
plots are generated files, drawn by `make plots` (doc/plots.py) from `signoff sim` runs of the
mixer and loop benches at tt on the same schematic.

## Phase generator and switches

![Switch gates at tt](gate_pulses.png)

The plot shows the four switch gates over two LO periods in the nominal mixer run at tt, with
the switch's turn-on voltage (5 % of its on-conductance with both ends at 0.3 V) dotted. Each
gate stays above turn-on for about a quarter period, and neighbouring pulses cross near
turn-on, so two switches conduct together only briefly at each edge.

| Corner | Window above turn-on (% of period) | 10-90 % edge, worst (ps) | Turn-on (V) | Phase-driver power (mW) |
|---|---|---|---|---|
| tt | 26.3 to 27.3 | 30.4 | 0.78 | 3.74 |
| ss_hot | 25.1 to 26.4 | 42.7 | 0.77 | 2.85 |
| ss_cold | 23.8 to 25.1 | 39.3 | 0.83 | 2.86 |
| ff_cold | 26.3 to 27.1 | 22.6 | 0.78 | 4.76 |

Ranges span the four gates over the five mismatch samples of each corner (tt includes the
nominal run). The drivers were sized for a window of at least 25 % at ss_hot. ss_cold has the
narrowest window, because the switch turns on at a higher gate voltage there. Its gain is still
6.85 dB at worst.

## TIA loop

![OTA loop gain at tt](loop_gain.png)

The loop gain is read by double injection at the I OTA's outputs, in four cases: all switches
open, I+ closed onto the source with differential and with common-mode injection, and the
source averaged over the LO period as a resistor of 8(RS + Rin) between the I inputs (Rin taken
as 28 ohm at every corner, its value at tt). The plot is at tt.

| Corner | Crossover, open (MHz) | Crossover, averaged source (MHz) | Worst margin (deg) |
|---|---|---|---|
| tt | 48.2 | 46.3 | 68.4 |
| ss_hot | 38.4 | 36.4 | 70.1 |
| ss_cold | 47.0 | 45.2 | 71.4 |
| ff_cold | 60.7 | 59.0 | 66.4 |

## Noise estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the
SSB noise figure is an estimate. The noise bench combines Eq. (10.5) of RFIC Design with
Open-Source Tools, Chapter 10 (Section 10.8), with three quantities simulated at the corner: the
OTA's differential input noise at 1 MHz (flicker included) from .noise of one TIA loaded as in
the mixer, with the feedback resistors' own contributions taken out; the mixer's input
resistance Rin, the real part of V/I at the RF node for the tone at LO + 20 MHz in a short
transient, in place of the switch resistance; and RF from an AC run of one feedback resistor.
Circuit noise is taken at the corner's temperature and the source at 290 K.

| Corner | en at 1 MHz (nV/rtHz) | Rin (ohm) | RF (ohm) | SSB NF estimate (dB) |
|---|---|---|---|---|
| tt | 2.00 | 28.6 | 478 | 10.35 |
| ss_hot | 2.38 | 50.9 | 528 | 12.32 |
| ss_cold | 1.72 | 51.9 | 520 | 10.53 |
| ff_cold | 1.60 | 19.0 | 429 | 8.84 |

Rin at LO + 20 MHz includes the TIA's weaker virtual ground at 20 MHz, so it reads higher than
at a 1 MHz IF and the estimate errs on the pessimistic side.

## Power at typical

The whole mixer draws 13.62 mW at tt in the nominal run: 9.88 mW from vdd for the two OTAs and
the bias (the 50 uA reference included) and 3.74 mW from vdd_lo for the phase drivers.

