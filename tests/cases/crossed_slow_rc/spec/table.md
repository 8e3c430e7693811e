| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 8 GHz over DC (schematic) | at least 6 | 8.7537 | dB | ff_cold cscale=1.1 rscale=1.15 | 8.7537 | 8.7537 | met on the schematic |
| input return loss up to 8 GHz, pad included (schematic) | at least 10 | 12.194 | dB | ff_cold cscale=1.1 rscale=1.15 | 12.194 | 12.194 | met on the schematic |
| CTLE input-pair VDS on the settled outer levels (schematic) | at least 60 | 56.503 | mV | ff_cold cscale=1.1 rscale=1.15 | 56.503 | 56.503 | missed on the schematic |
| CTLE tail VDS on the settled outer levels (schematic) | at least 80 | 198.91 | mV | ff_cold cscale=1.1 rscale=1.15 | 198.91 | 198.91 | met on the schematic |
| CTLE input-pair VDS with the far end at 0.735 V (schematic) | at least 60 | 56.503 | mV | ff_cold cscale=1.1 rscale=1.15 | 56.503 | 56.503 | missed on the schematic |
| gain stage back at its operating point 3 us after a 100 ns supply ramp (schematic) | at most 2 | 0.5933 | mV | ff_cold cscale=1.1 rscale=1.15 | 0.5933 | 0.5933 | met on the schematic |
| ratio level mismatch of CTLE and gain stage together (schematic) | at least 0.85 | 0.89519 |  | ff_cold cscale=1.1 rscale=1.15 | 0.89519 | 0.89519 | met on the schematic |
| CTLE boost at 8 GHz over DC, slow transistors with fast passives (schematic) | at least 6 | 8.7537 | dB | ff_cold cscale=1.1 rscale=1.15 | 8.7537 | 8.7537 | met on the schematic |
| CTLE input-pair VDS on the settled outer levels, fast transistors with slow passives (schematic) | at least 60 | 56.503 | mV | ff_cold cscale=1.1 rscale=1.15 | 56.503 | 56.503 | missed on the schematic |
| CTLE input-pair VDS with the far end at 0.735 V, fast transistors with slow passives (schematic) | at least 60 | 56.503 | mV | ff_cold cscale=1.1 rscale=1.15 | 56.503 | 56.503 | missed on the schematic |
