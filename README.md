# Gurquad

Gurquad is the 2.4 GHz I/Q downconversion mixer of a low-IF receiver, on IHP SG13G2 at 1.2 V.
A single-ended RF input is coupled through a MIM capacitor onto four nMOS switches. Four 25 % LO
phases, made from quadrature square waves by one NAND and one inverter each, close one switch at
a time, so the whole RF current is steered into one of four TIA inputs in turn. Two fully
differential TIAs, each a two-stage Miller OTA with RF and CF feedback, turn the I and Q currents
into IF voltages around 0.3 V. The design follows the course mixer of RFIC Design with
Open-Source Tools, Chapter 10 (Mixers), Section 10.8, with a larger RF, faster phase drivers and
an OTA of about 1 mA a side.

```
                  vdd_lo                                vdd
                    |                                    |
 lo_i_p,lo_i_n --+--------------------+ x_ip,x_in +---------------+
 lo_q_p,lo_q_n --|  switch_core       |-----------| tia (I)       |--> if_i_p, if_i_n
                 |  4 NAND2 + 4 INV   | x_qp,x_qn | tia (Q)       |--> if_q_p, if_q_n
 rf --[CC]-- rfx |  4 switches 64/0.13|-----------| ota+RF+CF+Cin |
                 +--------------------+           +---------------+
 ibias, en --> bias --> ib_i, ib_q (one 50 uA sink per OTA)     vcm --> both CMFBs
```

This is a first cut. Every block is transistors and the whole mixer meets its transistor rows at
all four corners on the schematic. The switch core is drawn and the benches simulate its
extraction, while the TIAs, CC and the bias are still schematics. The model, the control logic
and its flow are not built (see `signoff/pending`).

## Results

All figures come from the clean-clone CI run of `signoff run signoff/gurquad.toml`, on the
schematic with no layout extracted. Gate routes and TIA input nodes carry estimated wire loads. Gain and I/Q phase are
the worst over five fixed-seed mismatch samples at each corner. The noise figure is an estimate
from .noise and Eq. (10.5), not a periodic noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Conversion gain at LO + 20 MHz (dB) | 6.0 to 10.0 | 8.56 to 8.73 | 6.86 to 7.09 | 6.85 to 7.09 | 9.02 to 9.14 |
| I/Q phase error (deg) | 2.0 max (1.0 stretch) | 0.48 | 0.83 | 0.80 | 0.39 |
| I/Q gain error (dB, stretch) | 0.1 max | 0.15 | 0.18 | 0.21 | 0.12 |
| Supply power (mW) | 15 max at tt | 13.62 | | | |
| SSB noise figure estimate at 1 MHz (dB) | 13.5 max | 10.35 | 12.32 | 10.53 | 8.84 |
| OTA loop phase margin, worst case (deg) | 55 min | 68.4 | 70.1 | 71.4 | 66.4 |
| CMFB phase margin, worst loop (deg) | 55 min | 73.4 | 75.4 | 85.2 | 71.8 |
| Start-up, output error 2 us after the ramp (mV) | 20 max | 1.3 | 1.3 | 4.5 | 1.9 |
| Enable with supply up, error 2 us after en (mV) | 20 max | 1.3 | 1.3 | 4.5 | 1.9 |
| IIP3, model (dBm) | +4 min | not built | | | |

The corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V,
-40 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives). The I/Q gain error is a stretch
row and is missed at every corner. Power at typical splits into 9.9 mW for the two OTAs
and the bias and 3.7 mW for the phase drivers. Curves and block figures are in doc/datasheet.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | in | RF input, AC coupled through CC (20 pF) |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | in | 50 % quadrature LO, rail to rail on vdd_lo, I leading Q |
| if_i_p, if_i_n, if_q_p, if_q_n | out | IF outputs, common mode 0.3 V |
| vcm | in | 0.3 V common-mode reference for both CMFBs |
| ibias | in | 50 uA reference current into the pin |
| en | in | enable, high to bias both OTAs |
| vdd | supply | 1.2 V, TIAs and bias |
| vdd_lo | supply | 1.2 V, phase drivers |
| vss | supply | ground |

With all four LO inputs low no switch is on. For a tone above the LO, Q leads I by 90 deg at
the IF.

## Using it

Three tools are required besides ngspice 45 and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`:
Python 3 with the packages in `requirements.txt`, Magic with the kit's tech files, and `signoff`,
the project's sign-off command.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure
is on the pending list, which `.ci/run` prints.

```
make          # mixer bench at tt, prints gain, I/Q errors, power and gate windows
make test     # measurement tests, then signoff run signoff/gurquad.toml
```

`make sim BENCH=loop CORNER=ss_hot` runs any other bench at one corner, and `make plots`
redraws the datasheet's curves (it needs matplotlib as well, `python3 -m pip install matplotlib`).
Every bench target first draws and extracts the switch core when the layout script is newer than
the extraction, and `make layout` does so at any time.

## Switch core layout

![Switch core layout](doc/switch_core_layout.png)

layout/switch_core.tcl draws the core in Magic from the kit's device generators, writes
build/gds/switch_core.gds and extracts its wiring capacitance. The four switches (8 fingers of
8/0.13 um each) sit side by side in the bottom row, in the order I+, Q+, I-, Q-, with a dummy of
two fingers at each end so that the outer switches see the same neighbours as the inner ones. RF
runs on Metal2 straps over every other diffusion strip and joins Metal3 columns in the gaps
between switches, and the middle column leaves at the bottom edge as the rf port. Each switch's drain column leaves at the bottom edge as its x_ port. Each
phase driver is stacked directly above its switch (inverter, NAND pMOS, NAND nMOS), so the four
gate routes are the same Metal3 column, 7.5 um long, at the same place in each slice. The four
LO lines run on Metal4 along the top edge, and vss and vdd_lo come in on Metal3 columns at both
sides. The core measures 30.8 by 39.45 um (1215 um2).

Magic writes every finger as its own transistor. layout/merge_fingers.py merges the parallel
fingers into one instance each (with the summed junctions), which simulates as fast as the
schematic. It keeps the kit's pre-layout gate overlap (pre_layout = 1), because the kit's
Magic extraction rules hold no coupling between a gate and its own contacts. The result, build/pex/switch_core.spice, is what both
configurations simulate, and the net names g_ip, nand_ip and mid_ip (and those of the other
phases) are labelled so probes of the schematic's nodes still work.

| Figure (mixer bench, nominal) | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| Gain (dB) | 9.12 | 9.07 to 9.08 | 8.71 | 8.55 | 9.28 | 9.25 |
| I/Q phase error (deg) | 0.001 | 0.039 | 0.003 | 0.046 | 0.000 | 0.022 |
| Gate window above turn-on (%) | 26.9 | 26.8 to 27.0 | 24.7 | 23.9 to 24.1 | 26.6 | 26.6 to 26.8 |
| Worst gate edge (ps) | 28.8 | 31.9 | 36.8 | 42.6 | 21.4 | 23.6 |
| Phase-driver power (mW) | 3.65 | 4.08 | 2.80 | 3.09 | 4.65 | 5.18 |
| Supply power (mW) | 13.77 | 14.19 | 11.18 | 11.48 | 16.57 | 17.10 |

These come from `signoff sim signoff/gurquad.toml mixer --samples 0` at each corner, with
`--schematic` for the schematic columns. The extracted core adds about 0.4 mW at tt and narrows
the ss_cold window by about 0.7 % of the period. Its nominal I/Q phase error comes from the
layout itself, since the LO lines and the drivers' taps are not the same for every phase.
`signoff run signoff/switch_core.toml` checks DRC, LVS and the extraction, and runs the core
bench (the front with both TIAs, switch currents compared) over five mismatch samples at every
corner.

| Core bench, worst of five samples | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| I/Q phase error of the switch currents (deg, 2.0 max) | 0.98 | 1.10 | 0.96 | 0.68 |

With the extracted core, a local `signoff run signoff/gurquad.toml` read a gain of 8.15 to
9.29 dB over all corners and samples (lowest at ss_hot) and an I/Q phase error of 1.04 deg at
worst (ss_hot), which misses the 1 deg stretch row. Every other row that is built was met.

## Cost

Before design work, 10 ns of the rough first-cut mixer took 6.2 s of CPU on one thread at tt.
One mixer run of the bench (55 ns of settling and one 50 ns IF period, 2 ps steps at most)
takes about 59 s of CPU at tt. The whole `signoff run` holds 21 mixer runs, 4 noise runs and 16 shorter runs; in CI on a clean clone it took
4 min 9 s on 8 cores (27.7 min of CPU). The measurement tests take a few seconds.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file: switch_core, ota, bias (leaf cells), tia and gurquad (levels above) |
| benches/ | ngspice decks and their post-scripts, with shared measurement code in measure.py |
| signoff/ | the configuration, the locked copy of the limits, and the pending list |
| tests/ | tests of the measurement code |
| doc/ | the datasheet with its plots and their generator, the design review table and the design notes |
