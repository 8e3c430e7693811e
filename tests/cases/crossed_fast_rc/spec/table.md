| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 8 GHz over DC (schematic) | at least 6 | 5.7253 | dB | ss_cold cscale=0.9 rscale=0.85 | 5.7253 | 5.7253 | missed on the schematic |
| input return loss up to 8 GHz, pad included (schematic) | at least 10 | 14.792 | dB | ss_cold cscale=0.9 rscale=0.85 | 14.792 | 14.792 | met on the schematic |
| CTLE input-pair VDS on the settled outer levels (schematic) | at least 60 | 135.03 | mV | ss_cold cscale=0.9 rscale=0.85 | 135.03 | 135.03 | met on the schematic |
| CTLE tail VDS on the settled outer levels (schematic) | at least 80 | 157.87 | mV | ss_cold cscale=0.9 rscale=0.85 | 157.87 | 157.87 | met on the schematic |
| CTLE input-pair VDS with the far end at 0.735 V (schematic) | at least 60 | 110.81 | mV | ss_cold cscale=0.9 rscale=0.85 | 110.81 | 110.81 | met on the schematic |
| gain stage back at its operating point 3 us after a 100 ns supply ramp (schematic) | at most 2 |  | mV |  |  |  | not measured |
| ratio level mismatch of CTLE and gain stage together (schematic) | at least 0.85 | 0.96548 |  | ss_cold cscale=0.9 rscale=0.85 | 0.96548 | 0.96548 | met on the schematic |
| CTLE boost at 8 GHz over DC, slow transistors with fast passives (schematic) | at least 6 | 5.7253 | dB | ss_cold cscale=0.9 rscale=0.85 | 5.7253 | 5.7253 | missed on the schematic |
| CTLE input-pair VDS on the settled outer levels, fast transistors with slow passives (schematic) | at least 60 | 135.03 | mV | ss_cold cscale=0.9 rscale=0.85 | 135.03 | 135.03 | met on the schematic |
| CTLE input-pair VDS with the far end at 0.735 V, fast transistors with slow passives (schematic) | at least 60 | 110.81 | mV | ss_cold cscale=0.9 rscale=0.85 | 110.81 | 110.81 | met on the schematic |
