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

The table gives each row of the specification with its figure. Lane and
block figures are from the schematic (transistors, no layout), simulated by
`python -m cowlrx.lane --corner CORNER` and the sign-off decks at the commit
that added this table; the lane figures are of one run of 127 compared
symbols (254 bits) a corner, which proves no error rate. Rows marked pending
are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 symbol errors, 127 symbols | 0 | 0 | 0 | 0 | 0 | schematic, lane run | met, on codes from measured levels, not yet trained |
| Smallest eye at the slicer inputs (mV) | >= 30 at ss | 121.8 | 112.7 | 123.6 | 138.9 | schematic, lane run | met |
| Energy per bit (pJ/bit), stretch | <= 0.6 at tt | 0.209 | 0.183 | 0.174 | 0.243 | schematic, lane run | met |
| CTLE boost at 8 GHz over DC (dB) | >= 6 at ss | 7.93 | 7.42 | 8.58 | 7.75 | schematic, `benches/frontend.sp` | met |
| Input return loss to 8 GHz (dB) | >= 10 | 13.96 | 12.35 | 12.29 | 14.66 | schematic, `benches/frontend.sp` | met |
| Slicer offset after trim (mV) | <= 8 | | | | | | pending, mismatch bench not built |
| Training time (us) | <= 20 | | | | | | pending, model and logic not built |
| Model eye width, 8 dB and 10 dB (UI) | >= 0.25 at ss | | | | | | pending, model not built |
| Model against transistors (%) | <= 20 | | | | | | pending, model not built |
| Logic bench, reset, slack, routing | | | | | | | pending, logic not built |

The lane also prints the figures that set it up, from block runs at the same
corner. Table 2 gives them.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Eye centre, delay from the driver's symbol edge (ps) | 165 | 177 | 170 | 157 |
| Clock buffer insertion delay (ps) | 11.05 | 12.94 | 11.87 | 9.58 |
| Slicer clock-to-aperture delay (ps) | 3.45 | 4.56 | 4.63 | 2.92 |
| Threshold codes lower, middle, upper | -67, -1, 67 | -74, -1, 74 | -95, -1, 95 | -54, 0, 56 |
| Level means at the slicer inputs (mV) | -338, -131, 126, 342 | -346, -143, 136, 351 | -444, -179, 167, 452 | -298, -110, 107, 300 |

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

A CI run (`.ci/run`) took 0 minutes on 8 cores.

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
