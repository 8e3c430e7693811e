# cowlrx

cowlrx is a 16 GBd PAM4 receiver slice (32 Gb/s a lane) for compute chiplets
joined over an organic package. It takes a DC-coupled differential signal at
the pads and delivers a 24-bit word at 2 GHz from six half-rate slicers, which
the logic will assemble into a 32-bit word at 1 GHz. It is designed at
transistor level on the ASAP7 predictive FinFET models at 0.7 V: a 50 ohm
centre-tapped termination, one source-degenerated CTLE stage, a self-biased
complementary gain stage behind coupling capacitors, six StrongARM slicers
with threshold and trim DACs, a clock buffer, a divider and six 1:4
demultiplexers. The far-end driver and the package trace are the project's
own bench models.

## Block diagram

```
              channel            rx_slice (transistors, circuits/)
 driver ==[RLGC trace + pads]==> rx_term -> ctle =||= gain_stage -+-> slicer x3 (clk0b)   -> demux x3 -+
 (bench)                          |          |                    +-> slicer x3 (clk180b) -> demux x3 -+-> d[23:0] @ 2 GHz
                                  vdd        ibias (bench)             ^ slicer_dac x6 (thr, trim, cm)
              clk0, clk180 (bench) -> clock_buffer -> divider -> clk4g0, clk4g180, clk2g, clk1g
```

## Results

Table 1 gives each row of the specification at each corner. Every figure is
from the schematic (transistors, no layout) and was made by the CI sign-off
run (`signoff run -j 8 signoff/cowlrx.toml`) of commit 39ba2f9 on 8 cores,
and the CI runs of commits de5d908 and 23e73d2 gave the same figures.
The lane figures come from one PRBS7 run of 127 compared symbols (254 bits)
a corner, which proves no error rate, and its codes come from the measured
levels of the same corner's block runs with trims at zero, not from trained
logic. Rows that are not yet measured are listed in `signoff/pending` with
their reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| PRBS7 symbol errors, 127 symbols (lane) | 0 | 0 | 0 | 0 | 0 | met |
| Smallest eye at the slicer inputs, mV (lane) | >= 30 at ss | 121.8 | 112.7 | 123.6 | 138.9 | met |
| Energy per bit, pJ/bit (lane), stretch | <= 0.6 at tt | 0.209 | 0.183 | 0.174 | 0.243 | met |
| CTLE boost at 8 GHz over DC, dB (frontend) | >= 6 at ss | 7.93 | 7.42 | 8.58 | 7.75 | met |
| Input return loss to 8 GHz, pad included, dB (frontend) | >= 10 | 13.96 | 12.35 | 12.29 | 14.66 | met |
| Slicer offset after trim, mV | <= 8 | | | | | not measured, mismatch bench not built |
| Slicer offset before trim, mV, stretch | reported | | | | | not measured, mismatch bench not built |
| Training time, us (model) | <= 20 | | | | | not measured, model and logic not built |
| Eye width, UI (model), 8 dB and 10 dB channel | >= 0.25 at ss | | | | | not measured, model not built |
| Model eye height against transistors, % | <= 20 | | | | | not measured, model not built |
| Logic bench, reset unknowns, slack, routing | | | | | | not measured, logic not built |

The tt and ff_cold eye heights and the energy at the other corners are
printed by the same lane runs, outside their rows' corners.

Table 2 gives the project's own rows, which hold the fixes of the design
review (`doc/design_review.rst`), from the same run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| CTLE input-pair VDS on the outer levels, mV | >= 60 | 89.3 | 96.3 | 89.5 | 88.9 |
| CTLE tail VDS on the outer levels, mV | >= 80 | 192.3 | 141.6 | 111.9 | 250.6 |
| CTLE input-pair VDS, far end at 0.735 V, mV | >= 60 | 80.9 | 81.9 | 73.2 | 88.9 |
| Ratio level mismatch, CTLE and gain stage | >= 0.85 | 0.932 | 0.908 | 0.944 | 0.954 |
| Slicer resolution of 2 mV, worst of 0, +-200, +-300 mV, ps | <= 50 | 27.4 | 36.7 | 31.7 | 21.0 |
| Threshold at codes +127 and -128, mV | beyond +-420 | 447.9, -451.4 | 425.3, -428.8 | 425.6, -428.9 | 470.4, -474.0 |
| Trim at codes +31 and -32, mV | beyond +-50 | 93.1, -96.1 | 88.2, -91.3 | 88.5, -91.2 | 97.9, -100.8 |
| DAC settling to half a step, ns | <= 30 | 20.1 | 25.3 | 25.3 | 15.4 |
| Demultiplexer bits out of order | 0 | 0 | 0 | 0 | 0 |
| Demultiplexer setup margin, both groups, ps | >= 15 | 40.4 | 48.6 | 43.3 | 34.9 |
| Demultiplexer hold margin, both groups, ps | >= 10 | 49.0 | 40.8 | 45.7 | 54.6 |

The lane sets itself up from block runs at the same corner. Table 3 gives
those figures, printed by the lane runs above.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Eye centre, delay from the driver's symbol edge (ps) | 165 | 177 | 170 | 157 |
| Clock buffer insertion delay (ps) | 11.05 | 12.94 | 11.87 | 9.58 |
| Slicer clock-to-aperture delay (ps) | 3.45 | 4.56 | 4.63 | 2.92 |
| Threshold codes lower, middle, upper | -67, -1, 67 | -74, -1, 74 | -95, -1, 95 | -54, 0, 56 |
| Level means at the slicer inputs (mV) | -338, -131, 126, 342 | -346, -143, 136, 351 | -444, -179, 167, 452 | -298, -110, 107, 300 |

With the far end at 0.735 V and the receiver at ss_cold, the lane
(`make lane CORNER=ss_cold VDD_FAR=0.735`) gave no error in 127 symbols and a
112.1 mV smallest eye.

## Commands

Both commands do all the set-up on a fresh machine (a Python virtual
environment in `build/venv` with numpy, scipy, matplotlib and pytest, pinned
in `requirements.txt`).

```
make lane     # the whole lane at tt: block runs, clock placement, PRBS7 run, figures
make check    # the unit tests
```

`.ci/run` installs what it needs, runs `make check`, then `signoff run`
whole on each configuration in `signoff/`, and prints `signoff/pending`.
Other targets: `make lane-behavioural` (the lane on the stand-ins in
`benches/behavioural/`), `make frontend`, `make slicer-bench`,
`make dac-bench` and `make demux-bench` (with `CORNER=ss_cold` and so on),
`make channel` (regenerates the channel ladders) and `make plots`.

## Sign-off

The project needs the `signoff` tool on the machine. It runs every bench of
`signoff/cowlrx.toml` at the corners of `signoff/cowlrx.limits.toml` and
holds each figure to its row. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

A whole CI run (`.ci/run` on a fresh clone with an empty HOME, commit 23e73d2)
took 19.3 minutes on this machine's 8 cores and ended SIGNOFF OPEN. Each of
the four lane runs takes about 20 minutes of one core. The run was not timed
on 2 cores and is estimated at about an hour there.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `rx_slice.sp`, which only wires them |
| `benches/` | sign-off and block decks, the generated channel ladders, the behavioural stand-ins |
| `cowlrx/` | channel synthesis, PRBS7 and PAM4 mapping, the lane bench and its measurements, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests and their own inputs in `tests/cases/` |
| `doc/` | design review, design notes and plots |

The plots `doc/channel_loss.png` (made by `make plots` from the channel
ladders) and `doc/eye_tt.png` (made by `make plots` from the tt lane run of
`make lane`) show the trace loss and the eye at the slicer inputs.
