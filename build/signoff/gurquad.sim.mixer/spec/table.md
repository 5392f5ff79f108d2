| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of I and Q at typical, whole mixer (transistors) | at least 6, at most 10 | 10.533 | dB | tt | 10.287 | 10.533 | missed on the schematic |
| Conversion gain of I and Q, tone at LO + 20 MHz, every corner and mismatch sample, extracted core (transistors) | at least 6, at most 10 | 10.637 | dB | tt sample 2 | 10.187 | 10.637 | missed on the schematic |
| I/Q phase error under mismatch, every corner, extracted core (transistors) | at most 2 | 1.7987 | deg | tt sample 1 | 0.83442 | 1.7987 | met on the schematic |
| Supply power at typical, phase generator included (transistors) | at most 15 | 13.283 | mW | tt | 13.283 | 13.283 | met on the schematic |
| I/Q phase error under mismatch, every corner (stretch) | at most 1 | 1.7987 | deg | tt sample 1 | 0.83442 | 1.7987 | missed on the schematic (stretch) |
| I/Q gain error under mismatch, every corner (stretch) | at most 0.1 | 0.44202 | dB | tt sample 2 | 0.091367 | 0.44202 | missed on the schematic (stretch) |
