# cowlrx

cowlrx is a 16 GBd PAM4 receiver slice (32 Gb/s a lane) for compute chiplets
joined over an organic package. It takes a DC-coupled differential signal at
the pads and delivers a 32-bit word at 1 GHz. The analog slice is designed at
transistor level on the ASAP7 predictive FinFET models at 0.7 V: a 50 ohm
centre-tapped termination, one source-degenerated CTLE stage with a
low-frequency shelf and a switched zero bank, a self-biased complementary
gain stage behind coupling capacitors, six StrongARM slicers with threshold
and trim DACs, a clock buffer, a divider, six 1:4 demultiplexers and an RC
calibration cell. The SystemVerilog logic assembles the word, checks PRBS7,
sets the CTLE's boost code from the calibration cell and trains every trim
and threshold code after reset. A peak-distortion model, built at each corner from block runs
of the same corner, finds the eye centre, and the logic trains on it. The
far-end driver and the package trace are the project's own bench models.

## Block diagram

```
             channel          rx_slice (transistors, circuits/)                               rtl/ (SystemVerilog)
 driver ==[RLGC trace + pads]==> rx_term -> ctle =||= gain_stage -+-> slicer x3 (clk0b)   -> demux x3 -+
 (bench)                          |          |                    +-> slicer x3 (clk180b) -> demux x3 -+-> d[23:0] @ 2 GHz -> rx_deser -> word[31:0] @ 1 GHz
                                  vdd_term   ibias (bench)             ^ slicer_dac x6 <- trim, trim_b, thr, thr_b, cal <- train_seq, offset_cal, thr_adapt, prbs7_check, rx_regs
              clk0, clk180 (bench) -> clock_buffer -> divider -> clk2g0 to clk2g315 (eight 2 GHz phases), clk2g, clk1g
                                  rc_cal (replica RC) <- rc_rst, rc_swap; rc_flip -> boost_cal -> boost[2:0] -> ctle
```

Each block group has its own supply pin on the slice (`vdd_term`, `vdd_ctle`,
`vdd_gain`, `vdd_slicer`, `vdd_dac`, `vdd_clk`, `vdd_div`, `vdd_demux`),
which the lane bench meters one by one. `doc/datasheet.rst` gives the pins,
registers, operating conditions, every figure at every corner and the energy
by block.

## Training

After reset the logic times a replica of the CTLE's resistor and capacitor
against clk1g, twice with the comparator's inputs exchanged, and sets the
CTLE's boost code from the summed count, so the CTLE's zero stays put over
the passives' spread. It then trims each slicer's offset with the slicer
inputs cut from the gain stage, centres the two middle slicers on the ones count of PRBS7, locks its
checker on the middle decisions and scans every threshold across its eye
against the checker. `doc/logic.rst` gives the ports, registers, failure codes
and the time budget. Each sign-off bench that trains does so on its own
corner's model: the lane bench runs the calibration cell and the logic's
calibration step, makes the block runs at the code that the step set,
builds the model, runs the logic under Verilator around it, places the clocks at the model's eye
centre and puts the codes that the logic trained into the transistor deck.

## Results

Table 1 gives each row of the specification at each corner, from the CI
sign-off run (`signoff run -j 8 signoff/cowlrx.toml`, `.ci/run` on a fresh
clone with an empty HOME on 8 cores) of commit dc9913e, where every bench
ran at the boost code that the logic's calibration set on its corner (code
3 at tt, 1 at ss_hot and ss_cold, 6 at ff_cold). `doc/datasheet.rst` gives
every row at every corner with its margin at 1x and 2x wire loads, from the
same run and `make wires2x` on the same commit. Each row says whether its
figure comes from the model, the schematic or the whole transistor lane.
The lane figures come from one PRBS7 run of 127 compared symbols (254 bits)
a corner on the codes that the logic trained, which proves no error rate.
Rows that are not yet met are listed in `signoff/pending` with their
reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| PRBS7 symbol errors, 127 symbols, trained codes (lane) | 0 | 0 | 0 | 0 | 0 | met |
| Smallest eye at the slicer inputs, mV (lane) | >= 30 at ss | 166.2 | 166.8 | 191.0 | 151.9 | met |
| Model eye height against the lane, % (lane and model) | <= 20 | 2.98 | 0.62 | 4.06 | 3.11 | met |
| Energy per bit, pJ/bit (lane), stretch | <= 0.6 at tt | 0.210 | 0.182 | 0.165 | 0.250 | met |
| Slicer offset after trim, worst of 16 seeds, mV (schematic) | <= 8 | 2.97 | 3.04 | 3.98 | 3.60 | met |
| Slicer offset before trim, worst of 16 seeds, mV (schematic), stretch | reported | 60.3 | 59.5 | 61.0 | 60.3 | 22.2 to 23.3 mV sigma |
| CTLE boost at 8 GHz over DC, at the calibrated code, dB (schematic) | >= 6 at ss | 7.91 | 6.89 | 7.71 | 8.61 | met |
| Input return loss to 8 GHz, pad included, dB (schematic) | >= 10 | 13.88 | 12.28 | 12.25 | 14.54 | met |
| Training time, longest of nominal and +-75 mV, us (model and logic) | <= 20 | 4.37 | 4.42 | 4.42 | 4.32 | met |
| Worst-case eye width, smallest eye, UI (model) | >= 0.25 at ss | 0.456 | 0.391 | 0.394 | 0.508 | met |
| Worst-case eye width through 10 dB, UI (model), stretch | >= 0.25 at ss | 0.375 | 0.283 | 0.308 | 0.447 | met |
| Logic bench failures and cases (logic) | 0, >= 3 | 0, 23 | | | | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | | | met |
| Routed logic setup and hold slack, slow and fast Liberty corners, ps, and routing violations (flow) | >= 0, 0 | | | | | met: setup 77.7 and 196.3, hold 36.4 and 16.6, 0 violations |

The slicer offset after trim is measured as the chip calibrates: each
seed's trim comes from the logic's offset step on the slicer input that the
seed's own mismatched gain stage presents with `cal` high, and the offset is
then searched on transistors with `cal` low and threshold code 0. With
`cal` high the gain stage's series switches cut the slicer inputs off and
tie them to its common mode, so each slicer sees only its own offset
(design notes, section 1.20). The tt and ff_cold eye heights and eye
widths, and the energy outside tt, are printed by the same runs outside
their rows' corners. The training time is the model bench's, whose three
trainings each ended in 4.09 to 4.42 us at every corner. The model's
voltage budget takes the slicer's and the front end's noise from `.noise`
runs at each corner, which are estimates (Table 3).

Table 2 gives the project's own rows, which hold the fixes of the design
review (`doc/design_review.rst`), the crossed corners, the layout step and
the offset calibration, from the same CI run of commit dc9913e.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| CTLE input-pair VDS on the outer levels, mV | >= 60 | 124.8 | 125.2 | 154.1 | 127.0 |
| CTLE tail VDS on the outer levels, mV | >= 80 | 148.7 | 110.9 | 97.7 | 193.8 |
| CTLE input-pair VDS, far end at 0.735 V, mV | >= 60 | 110.8 | 100.4 | 118.6 | 127.0 |
| Gain stage back at its operating point after a supply ramp, mV | <= 2 | 0.14 | 0.54 | 0.53 | 0.02 |
| CTLE bias current 3 us after a supply ramp, uA | 70 to 145 | 98.2 | 94.1 | 73.1 | 108.3 |
| Ratio level mismatch, CTLE and gain stage | >= 0.85 | 0.957 | 0.921 | 0.934 | 0.974 |
| RC calibration flip against ln 2 R C, % | -1 to 1 | 0.32 | 0.29 | 0.33 | 0.39 |
| CTLE boost, slow transistors with fast passives, dB | >= 6 at ss | | 6.52 | 7.47 | |
| Eye width at the calibrated code, slow transistors with fast passives, UI (model) | >= 0.25 | | 0.448 | | |
| Eye width at the calibrated code, fast transistors with slow passives, UI (model) | >= 0.25 | | | | 0.443 |
| CTLE input-pair VDS, fast transistors with slow passives, mV | >= 60 | | | | 99.7 |
| CTLE input-pair VDS, far end at 0.735 V, fast transistors with slow passives, mV | >= 60 | | | | 99.7 |
| CTLE input-pair VDS, far end at 0.735 V, fast transistors at 105 C and 0.665 V with slow passives, mV | >= 60 | | | | 65.1 |
| Slicer resolution of 2 mV, worst of 0, +-200, +-300 mV, ps | <= 50 | 30.9 | 39.5 | 37.3 | 24.9 |
| Threshold at codes +127 and -128, mV | beyond +-470 | 599.2, -603.9 | 569.0, -573.6 | 569.3, -573.7 | 629.2, -634.0 |
| Trim at codes +31 and -32, mV | beyond +-50 | 93.1, -96.1 | 88.2, -91.3 | 88.5, -91.2 | 97.9, -100.8 |
| Threshold at the slicer input at codes +127 and -128, worst of 16 seeds with their own gain stages, mV | beyond +-470 | 544.2, -562.0 | 495.9, -514.0 | 513.8, -531.6 | 586.6, -606.1 |
| Trim at the slicer input at codes +31 and -32, worst of 16 seeds with their own gain stages, mV | beyond +-50 | 80.4, -85.6 | 71.8, -78.1 | 70.9, -77.3 | 86.0, -93.0 |
| Slicer input with cal high, worst of 16 seeds with their own gain stages, mV | <= 50 | 0.000 | 0.000 | 0.000 | 0.000 |
| Seeds whose offset step saturates a trim or times out | 0 | 0 | 0 | 0 | 0 |
| Offset after trim with PRBS7 at the pads during the offset step, nominal slicers, mV (lane's training) | <= 8 | 3.09 | 2.69 | | |
| DAC settling to half a step, ns | <= 30 | 22.4 | 28.0 | 27.9 | 17.2 |
| Demultiplexer bits out of order | 0 | 0 | 0 | 0 | 0 |
| Demultiplexer setup margin, both groups, ps | >= 15 | 32.8 | 39.0 | 35.7 | 28.5 |
| Demultiplexer hold margin, both groups, ps | >= 10 | 52.5 | 45.3 | 49.6 | 57.3 |
| Clock phase skew, worst of 16 mismatch seeds, ps | <= 1 | 0.73 | 0.81 | 0.85 | 0.66 |
| Budgeted eye with the front end at a gain of 0.95, mV (model) | >= 30 at ss | | 94.1 | 96.5 | |
| Eye width with the front end at a gain of 0.95, UI (model) | >= 0.25 at ss | | 0.383 | 0.385 | |
| Model level means against the lane, mV, stretch | <= 5 | 1.47 | 0.73 | 1.70 | 2.53 |
| Model eye centres against the lane, mV, stretch | <= 5 | 2.19 | 1.84 | 6.77 (missed) | 2.15 |
| Model timing centre against the lane, ps, stretch | <= 2 | 0 | 1 | 0 | 0 |

The slicer input with `cal` high is under 0.03 uV at every corner, which
the table shows as 0.000. The stretch row of the model's eye centres is
missed at ss_cold and gates nothing.

The CTLE's rows at the crossed corners of transistors and passives are met
since every bench biases it from a generator of kit devices outside the
slice, whose current follows the kit's resistors (design notes, section
16.5), and its zero is a bank of capacitors that follow the passives, set
by the boost code that the logic's calibration finds on each die's replica
RC (sections 1.14 to 1.19). The model's eye width at the two passive
crossings is held by its own rows, 0.451 UI at ff_cold with slow passives
(code 1) and 0.465 UI at ss_hot with fast passives (code 6), where the
inverted transistors of the zero before gave 0.085 UI at the first
(`signoff sim` of the model bench, commit e572262).
`doc/crossed_corners.rst` gives every crossing run through `signoff sim
--at` (`make crossed`, commit ef98cc9), where every row is met.

The lane sets itself up from block runs at the same corner. Table 3 gives
those figures and the codes that the logic trained, printed by the lane and
model runs of the same CI run of commit dc9913e. The lane's training votes
on the slicer inputs of its front-end run with `cal` high while the far end
sends PRBS7, which carry 0.03 to 0.08 mVpp over the pattern.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Model eye centre, delay from the driver's symbol edge, ps | 164.5 | 176.0 | 172.0 | 156.5 |
| Transistor eye centre on the same symbols, ps | 165 | 178 | 172 | 157 |
| Clock buffer insertion delay, ps | 8.99 | 10.68 | 9.62 | 7.73 |
| Slicer clock-to-aperture delay, ps | 5.53 | 6.88 | 7.94 | 4.76 |
| Trained threshold codes, clk0 lower, middle, upper | -47, 0, 47 | -53, -2, 51 | -59, 0, 59 | -40, -1, 41 |
| Trained trim codes, six slicers | -1 but slicer 5 at 0 | 0 but slicer 5 at -1 | -1 but slicer 0 at 0 | -1 but slicer 4 at 0 |
| Main cursor share h0 and other samples, of the DC level (model) | 1.03, 0.13 | 0.98, 0.12 | 1.00, 0.16 | 1.06, 0.13 |
| Slicer noise, input-referred, integration-phase estimate, mV rms (model bench) | 1.76 | 2.22 | 1.37 | 1.40 |
| Front-end noise at the slicer inputs, estimate, mV rms (model bench) | 1.40 | 1.53 | 1.21 | 1.27 |
| Budgeted worst-case eye, mV (model) | 120.2 | 113.9 | 130.4 | 115.9 |
| Running disparity for 5 mV of wander, symbols (model) | 65 | 76 | 67 | 57 |

With the far end at 0.735 V and the receiver at ss_hot, the lane
(`make lane CORNER=ss_hot VDD_FAR=0.735`, commit bf8f8aa, before the slicer
and clock buffer of the layout step) gave no error in 127 symbols, a
133.7 mV smallest eye and a model error of 7.4 %, and the model bench gave
0.345 UI of eye width and 3.75 us of training.

### Margins with wire loads doubled

Every net of the slice carries one estimated wire load, `cwire`, in the
block that drives it. `make wires2x` runs the whole sign-off configuration
again with `cwire` doubled to 0.30 fF, the logic retraining on the model of
that run's own block runs, and `doc/margins.rst` gives every row's worst
corner, figure and margin at 1x and 2x with the runs that made them: the CI
run of commit dc9913e and `make wires2x` on the same commit, which ended
SIGNOFF OPEN with only the five crosstalk rows open and all four faults
caught. Table 4 gives the rows of the specification from them, and four
rows of the project's own. No row is missed at 2x.

| Row | Limit | Worst corner | 1x | Margin at 1x | 2x | Margin at 2x |
|---|---|---|---|---|---|---|
| PRBS7 symbol errors (lane) | 0 | every corner | 0 | 0 | 0 | 0 |
| Smallest eye at the slicer inputs, mV (lane) | >= 30 | ss_hot | 166.8 | 136.8 | 166.0 | 136.0 |
| Model eye height against the lane, % | <= 20 | ss_cold at 1x, ff_cold at 2x | 4.063 | 15.94 | 3.380 | 16.62 |
| Energy per bit, pJ/bit (lane), stretch | <= 0.6 | tt | 0.2102 | 0.3898 | 0.2116 | 0.3884 |
| Slicer offset after trim, mV (schematic) | <= 8 | ss_cold | 3.980 | 4.020 | 3.761 | 4.239 |
| CTLE boost, dB (schematic) | >= 6 | ss_hot | 6.892 | 0.892 | 6.890 | 0.891 |
| Input return loss, dB (schematic) | >= 10 | ss_cold | 12.25 | 2.25 | 12.25 | 2.25 |
| Training time, us (model) | <= 20 | ss_hot at 1x, ss_cold at 2x | 4.419 | 15.58 | 4.420 | 15.58 |
| Eye width, UI (model) | >= 0.25 | ss_hot | 0.3910 | 0.1410 | 0.3911 | 0.1411 |
| Eye width through 10 dB, UI (model), stretch | >= 0.25 | ss_hot | 0.2827 | 0.0328 | 0.2833 | 0.0333 |
| Slicer resolution at threshold 0, ps (schematic, the project's row) | <= 50 | ss_hot | 39.53 | 10.47 | 46.02 | 3.98 |
| Demultiplexer hold margin, ps (schematic, the project's row) | >= 10 | ss_hot | 45.31 | 35.31 | 39.03 | 29.03 |
| Offset after trim with PRBS7 at the pads, mV (lane's training, the project's row) | <= 8 | tt | 3.09 | 4.91 | 3.08 | 4.92 |
| Slicer input with cal high, mV (schematic, the project's row) | <= 50 | ss_hot | 0.000 | 50.0 | 0.000 | 50.0 |

The slicer's resolution loses 6.5 ps at ss_hot with doubled wires, the
demultiplexer's hold margin 6.3 ps, and the model's eye widths move by
under 0.001 UI.

![Budgeted eye against sampling delay at 1x and 2x wire loads](doc/margins_wires.png)

The lane with mismatch (seed 1, 10 mV sigma on each of the 1194 transistors
of the slice) trained itself, with its trims found on the slicer inputs of
its own front-end run with `cal` high while the far end sends PRBS7, and
carried PRBS7 with no error at tt and at ss_cold, with smallest eyes of
166.8 and 187.9 mV, smallest slicer margins of 82.1 and 92.3 mV, model
errors of 2.28 and 3.53 %, slicer offsets of up to 34.9 and 33.4 mV before
trim and 2.67 and 1.64 mV after (`make lane-mismatch` and
`make lane-mismatch-ss-cold`, commit 37d769f, whose slice and benches are
those of dc9913e, 458 and 525 CPU seconds on three workers). With doubled
wires the same seed at tt gave 165.5 mV and a margin of 82.3 mV. They run
outside CI, because signoff runs a bench in the order of its rows, which
follow the locked ones, so CI would start them late and end later. With
every trim at zero (`make lane-mismatch-untrimmed`, same commit) the lane
also made no error at tt, since the eyes hold the seed's offsets, but its
smallest slicer margin fell to 58.2 mV. `doc/margins.rst` gives each
slicer's offset, trim and margin in the runs of its tables.

## Commands

Both commands do all the set-up on a fresh machine: a Python virtual
environment in `build/venv` with the packages pinned in `requirements.txt`,
and the Verilator models of the logic in `build/logic`.

```
make lane     # the whole lane at tt through signoff sim: block runs, model, training, PRBS7 run
make check    # the unit tests
```

`.ci/run` installs what it needs (Verilator, Icarus and Yosys from Debian
where the machine lacks them), builds and lints the logic, runs `make check`,
then `signoff run` whole on each configuration in `signoff/`, and prints
`signoff/pending`. Other targets run one sign-off bench at one corner through
`signoff sim`: `make model`, `make logic-bench`, `make mismatch`,
`make clock-mismatch`, `make frontend`, `make slicer-bench`, `make dac-bench`
and `make demux-bench` (with `CORNER=ss_cold`, and `VDD_FAR=0.735` for the
lane and model). `make lane-mismatch` runs the lane at tt with one seed's
mismatch on every transistor, `make lane-mismatch-ss-cold` the same at
ss_cold, and `make lane-mismatch-untrimmed` the lane at tt with every trim
at zero (design notes, section 11). `make signoff`
runs the sign-off configuration whole, and `make wires2x` runs it again with
the wire loads doubled and writes `doc/margins.rst` and its plot from the two
runs (about 25 minutes each on 8 cores, outside CI). `make release` runs it
with the release bars, where nothing may stay open, and `make datasheet`
writes the figure tables of `doc/datasheet.rst` from the last whole run and
the doubled-wire run. `make wires` counts the
wire capacitors on every net of the slice. `make crossed` runs the four
crossings of `doc/crossed_corners.rst` through `signoff sim --at` and prints
the tool's own verdicts, `make channel` regenerates
the channel ladders and `make plots` draws the plots from the last sign-off
run.

The lane, model and logic benches begin with the corner's block runs. Each
run starts as soon as the runs whose results it reads have returned, on
three workers of one ngspice process each (`COWLRX_WORKERS` sets another
count, and 1 runs them one after another). The model bench at tt
(`make model`, schematic) took 176 s this way at commit c6ed261, against
359 s at commit 160ca0d with the runs one after another, and printed the
same 102 figures. Every command bench prints `cpu_seconds`, its own CPU time and that of
every simulation that it waited for, so a sign-off run gives each bench's
cost.

`make flow` takes the training logic through the stock OpenROAD flow of
`$FLOW_HOME` (ASAP7) by `flow/run.sh`, with every result under `build/flow`,
and `make flow-bench` runs the same flow from a clean folder as the sign-off
bench `flow`, which prints the slack at the slow and fast corners and the
routing violations. `make logic-layout` draws `doc/logic_layout.png` from the
routed GDS with KLayout's Python module (`$PYTHON_EXE`). `make flow`
threads over the cores that `nproc` gives, and the bench over at most two.
The flow maps to low-Vt cells alone. Its bench runs the flow to global
routing first, and where a setup or hold slack there is already negative it
stops, prints that slack under its row with the stage named, and prints no
routed figure, so those rows fail. A design whose timing is closed after
global routing always runs on to the routed layout. In the 8-core CI run
of commit dc9913e the flow routed 6390 cells in 855.3 um2 with no
violation, with setup slack of 77.7 ps at the slow corner and 196.3 ps at
the fast, and hold slack of 36.4 ps and 16.6 ps, and took 833 CPU seconds
on two threads. Its planted fault stopped after global routing in 197 CPU
seconds. The clk2g captures reach the clk1g registers through registers on
the falling edge of clk2g, and only the reset synchronizer keeps an
asynchronous reset. The flow, its figures and its run time are in the
design notes, section 14.

## Sign-off

The project needs the `signoff` tool on the machine. It runs every bench of
`signoff/cowlrx.toml` at the corners of `signoff/cowlrx.limits.toml` and
holds each figure to its row. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

The slice holds a demultiplexer of 68 transistors and DAC legs driven from
complementary code bits (1194 transistors in all, the calibration cell's
25 and the gain stage's calibration switches included), the logic one
evaluate-and-check datapath shared over the six slicers, and the flow stops
after global routing where a slack there is already negative. The clock
block run sweeps the aperture coarsely and then finely, the flow pads its
cells for pin access and runs on at most two threads, and the mismatch
searches start nearer their answers (design notes, sections 14.11, 20.9
and 20.10). A whole CI run (`.ci/run` on a fresh clone with an empty HOME,
`/usr/bin/time -v`, 8 cores with nothing else running) of commit dc9913e
took 1180 s (19.7 minutes) of wall time and 112.1 CPU minutes, and ended
SIGNOFF OPEN with only the five crosstalk rows open and all four faults
caught. That is within the 140 CPU minutes and 30 minutes that CI is
budgeted on 8 cores. The lanes took 22.9 CPU minutes, the mismatch bench
18.5, the model bench 14.3 with its two runs at the passive crossings and
5.3 for its fault, and the flow 13.9 and 3.3 for its fault (design notes,
section 20.11). The two-core time was not measured on this commit, and the
last quiet two-core run, of commit 60665c5, took 3110 s.

All four planted faults (`tests/faults/`) are in ordinary CI, each caught
in the CI run of commit dc9913e: the fixed part of the CTLE's zero bank
sized for both sides (eye width 0.213 UI at ss_hot and 0.177 UI at
ss_cold), the termination at 100 ohm a side (return loss 6.27 dB at
ss_cold), the Gray MSB taken from the lower slicer (3 failed logic cases)
and the demultiplexer's clock-to-q typed as 350 ps in the flow's
constraints (setup slack -71.1 ps at the slow corner after global routing,
where the flow stopped). The lane with mismatch is
left to `make lane-mismatch`, `make lane-mismatch-ss-cold` and
`make wires2x`.

`make release` (`signoff run --release`) was run once, on commit 68e5ffe
before the flow was merged, and ended SIGNOFF FAIL. At the release bars a
pending row counts as a failure, and no row has `out_of_reach`. It failed on
the five flow rows, whose bench did not exist yet, on the two crossed-corner
CTLE rows, and on an earlier CTLE fault that stopped the model bench at
ss_cold instead of failing its row (design notes, section 17.1). That fault
was replaced, and its successor was replaced again when the CTLE's zero
became a pair of transistors (section 16.5).

The energy per bit at tt is 0.210 pJ/bit, of which 0.127 pJ/bit is the
far-end driver's current through the termination, which the field often
books to the transmitter, so the slice's own share is 0.083 pJ/bit (CI run
of commit dc9913e, lane at tt). The six demultiplexers take 0.48 fJ/bit
against 3.3 fJ/bit before the demultiplexer of 68 transistors, and the
divider 1.77 fJ/bit against 1.5. The datasheet's Table 8 gives every block
from the same run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `rx_slice.sp`, which only wires them |
| `benches/` | sign-off and block decks, and the generated channel ladders |
| `rtl/` | the training logic, one module a file |
| `flow/` | the logic's ORFS configuration, constraints, run script and layout picture generator |
| `tb/` | the cocotb bench of the logic and its Icarus reset test |
| `cowlrx/` | channel synthesis, block runs, the peak-distortion model, the lane, model, logic and mismatch benches, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its generated tables, design review, design notes, logic, crossed corners, margins and plots |

Four plots in `doc/` are made by `make plots` from the last sign-off run,
here the CI run of commit dc9913e, `margins_wires.png` by `make wires2x`, and
`logic_layout.png`, the routed logic, by `make logic-layout` from the flow's GDS.
`channel_loss.png` shows the trace loss, `eye_tt.png` the slicer-input eye of
the tt lane on its trained codes, `training_trace.png` the codes against time
in the logic bench's nominal training, and `margin_scan.png` the model's
budgeted eye against the sampling delay at each corner.
