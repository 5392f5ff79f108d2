# Design notes

Failures met while designing, with their cause and fix. Figures are from the schematic at tt unless a corner is named.

## Mixer bench: Q led I

The first mixer deck gave Q+ and Q- a delay of minus a quarter LO period, and ngspice read that as Q leading I. Every pulse then started on the bottom nMOS of its NAND, and the nominal mixer showed Q lagging I by 91.1 deg, the wrong sideband for a tone above the LO. The Q sources now start a quarter period late, as in the architecture, so each pulse starts on the top input.

## Mixer bench: record too short to settle

With 15 ns of settling before the 50 ns DFT window, the nominal mixer (no mismatch) read 1.03 deg of phase error and 0.25 dB of gain error at tt. A 265 ns run showed the error falling to 0.45 deg at 35 ns, 0.035 deg at 45 ns and 0.006 deg at 55 ns: the tone's abrupt start excites the TIAs' slower modes, and I and Q sit at different points of that transient. The bench now settles for 55 ns, and its post-script compares the I/Q errors with those of a window 10 ns earlier. A record that moves by more than 0.1 deg or 0.02 dB fails as unsettled rather than giving a figure. One mixer run takes about 60 s of CPU at tt on one thread.
