.. ---------------------------------------------------------------------------
.. datasheet.rst    cowlrx receiver slice datasheet
.. ---------------------------------------------------------------------------

=====================================
cowlrx 32 Gb/s PAM4 receiver slice
=====================================

1 Description
=============

cowlrx is a 16 GBd PAM4 receiver slice for die-to-die links between chiplets
on an organic package. It takes a DC-coupled differential signal at its pads
and delivers a 32-bit word at 1 GHz, 32 Gb/s a lane. The analog slice is
designed at transistor level on the ASAP7 predictive FinFET models at
0.7 V, and the training logic is synthesisable SystemVerilog that trains
every slicer's offset trim and threshold after reset, without a reference
pattern from the host beyond PRBS7.

The signal passes a 50 ohm centre-tapped termination, one source-degenerated
CTLE stage with a low-frequency shelf, and a self-biased complementary gain
stage behind coupling capacitors, which sets the slicers' common mode near
mid-rail. The CTLE's zero capacitance is a switched bank with a 3-bit boost
code. The logic sets the code at the start of training by timing a replica
of the CTLE's resistor and capacitor in the RC calibration cell, so the
zero stays put over the passives' spread (section 6.1). Six StrongARM slicers sample at half rate, three on each phase of
the 8 GHz clock, against the lower, middle and upper PAM4 thresholds. Each
slicer has an 8-bit threshold DAC and a 6-bit offset trim, whose R-2R
ladders hold their outputs' common mode at half the supply. Over 16 mismatch
seeds at every corner, each with its own slicer, DAC and gain stage and the
inputs at that gain stage's common mode, they reach at least +-470 mV of
threshold and +-50 mV of trim at the slicer input, where the slicer's own
threshold gain acts (section 5). A 1:4 demultiplexer per slicer brings the decisions to 2 GHz,
and the logic regroups them on the 1 GHz clock, decodes each thermometer
triple to a Gray-coded symbol and checks PRBS7.

1.1 Block diagram
-----------------

::

   pads                rx_slice (transistors)                                        rx_logic (SystemVerilog)
   pad_p/n -> rx_term -> ctle =||= gain_stage -+-> slicer x3 (clk0b)   -> demux x3 -+
                          |                    +-> slicer x3 (clk180b) -> demux x3 -+-> d[23:0] @ 2 GHz -> rx_deser -> word[31:0] @ 1 GHz
                          ibias, boost              ^ slicer_dac x6 <- trim, trim_b, thr, thr_b, cal <- offset_cal, thr_adapt, prbs7_check, train_seq, rx_regs
   rc_cal (replica RC) <- rc_rst, rc_swap;  rc_flip -> boost_cal -> boost[2:0] -> ctle
   clk0, clk180 -> clock_buffer -> divider -> eight 2 GHz phases (clk2g0 to clk2g315), clk2g, clk1g

1.2 Operation
-------------

After ``rst_n`` is released the divider starts in a known phase and the
logic trains. It first times the replica RC and sets the CTLE's boost code,
then trims each slicer's offset with the slicer inputs cut from the gain
stage and tied to its common mode (``cal`` asserted), centres the two middle slicers on the ones count of
PRBS7, locks its checker on the middle decisions and scans every threshold
across its eye against the checker. It then asserts ``done`` and delivers
16 symbols a clk1g cycle on ``word`` while it counts errors per slicer. A
step that fails stops training with ``fail`` asserted, the failing step, a
failure code and the slicer, and training restarts from the CONTROL
register. The training logic description (``doc/logic.rst``) gives the
sequence, the failure codes and the parameters in full.

2 Pins
======

Table 1 gives the pins of the analog slice, ``rx_slice``.

.. list-table:: Table 1. Pins of rx_slice
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Function
   * - ``pad_p``, ``pad_n``
     - in
     - Differential input, DC coupled, 50 ohm a side to the supply
   * - ``clk0``, ``clk180``
     - in
     - 8 GHz clock phases, rail to rail, 10 ps edges from 20 to 80 %
   * - ``ibias``
     - in
     - Bias current into the CTLE's 20-fin reference diode, from a beta
       multiplier of kit devices outside the slice (``ctle_bias``). Its
       Rdeg, a kit resistor of 4 kohm times ``rscale``, carries the
       difference of the gate voltages of an 8-fin ``nmos_lvt`` reference
       and a 32-fin ``nmos_slvt``. The current is that difference over
       Rdeg, the flavours' threshold difference plus the constant-gm term
       of their overdrives, times the output mirror's 22 to 8, times
       1 + k (vdd - 0.70 V). The supply term k is 0.88 to 1.16 /V over the
       corners and crossings (0.94 /V at tt), because the drain voltages of
       the core's and the output's mirror devices follow the supply. The
       current follows about 1/Rdeg, and it rises with temperature by less
       than a constant-gm current alone. At tt it is 95.0, 98.2 and
       101.4 uA at 0.665, 0.70 and 0.735 V. Over process, supply,
       temperature and passives it runs from 72.9 uA (tt, -40 C, 0.665 V,
       slow passives) to 140.2 uA (ff, 105 C, 0.735 V, fast passives),
       -26 to +43 % of tt (``ctle_bias_ua`` of the frontend bench's
       start-up run and copies of its operating point, commit fd655d2,
       design notes section 16.6). The row ``ctle_bias_startup`` holds it
       between 70 and 145 uA 3 us after a 100 ns supply ramp.
   * - ``cal``
     - in
     - Cuts the slicer inputs from the gain stage and ties both to its
       common mode, for offset calibration. It drives the gain stage's
       series switches, 9.9 fF at ff_cold.
   * - ``rst_n``
     - in
     - Divider reset, active low
   * - ``trim[35:0]``
     - in
     - Trim codes, ``trim[6s+5:6s]`` for slicer s, two's complement
   * - ``trim_b[35:0]``
     - in
     - Complement of each trim bit, ``trim_b[6s+5:6s]`` for slicer s
   * - ``thr[47:0]``
     - in
     - Threshold codes, ``thr[8s+7:8s]`` for slicer s, two's complement
   * - ``thr_b[47:0]``
     - in
     - Complement of each threshold bit, ``thr_b[8s+7:8s]`` for slicer s.
       The code pins are rail-to-rail levels from ``rx_logic``, each on the
       gates of one DAC leg driver, so the DACs hold no code inverters.
   * - ``boost2``, ``boost1``, ``boost0``
     - in
     - CTLE boost code, rail to rail, static. Each bit closes one section of
       the zero bank (55, 110 and 220 fF times ``cscale`` a side) through
       an ``nmos_slvt`` switch, and ``boost2`` loads the logic with at most
       123 fF.
   * - ``rc_rst``, ``rc_swap``
     - in
     - RC calibration: ``rc_rst`` high holds the replica at vss, and
       ``rc_swap`` high exchanges the comparator's inputs
   * - ``rc_flip``
     - out
     - RC calibration comparator, changing ln 2 R C after ``rc_rst`` falls
       (99.8 ns at tt). It rises with ``rc_swap`` low and falls with it
       high, asynchronous to every clock.
   * - ``d[23:0]``
     - out
     - Decisions at 2 GHz, ``d[4s+k]`` slicer s's k-th decision of a cycle,
       launched on the falling edge of ``clk2g``
   * - ``clk2g``, ``clk1g``
     - out
     - Logic clocks from the divider
   * - ``vdd_term``
     - supply
     - Termination centre tap. It carries the far-end driver's current.
   * - ``vdd_ctle``, ``vdd_gain``
     - supply
     - CTLE with its bias reference and the RC calibration cell, and gain
       stage. The calibration cell draws 9.9 to 14.7 uA at all times.
   * - ``vdd_slicer``, ``vdd_dac``
     - supply
     - Slicers, and threshold and trim DACs
   * - ``vdd_clk``, ``vdd_div``, ``vdd_demux``
     - supply
     - Clock buffer, divider, and demultiplexers
   * - ``vss``
     - supply
     - Ground

Table 2 gives the ports of the training logic, ``rx_logic``.

.. list-table:: Table 2. Ports of rx_logic
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk2g``, ``clk1g``
     - in
     - 1
     - Clocks from the divider, rising edges of clk1g on rising edges of clk2g
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low. Training starts on release.
   * - ``d``
     - in
     - 24
     - Slicer decisions
   * - ``reg_addr``, ``reg_write``, ``reg_wdata``
     - in
     - 5, 1, 32
     - Register write port, sampled on clk1g
   * - ``reg_rdata``
     - out
     - 32
     - Read data, one clk1g cycle after the address
   * - ``cal``, ``trim``, ``thr``
     - out
     - 1, 36, 48
     - Codes to the slice. ``cal`` is low while ``rst_n`` is low.
   * - ``trim_b``, ``thr_b``
     - out
     - 36, 48
     - Complements of ``trim`` and ``thr``, to the DAC legs of the slice
   * - ``word``, ``word_valid``
     - out
     - 32, 1
     - 16 Gray-coded symbols, first in time in ``word[31:30]``.
       ``word_valid`` is low while ``rst_n`` is low.
   * - ``done``, ``fail``
     - out
     - 1, 1
     - Training finished, or stopped on a failure. Both are low while
       ``rst_n`` is low.
   * - ``fail_step``, ``fail_slicer``
     - out
     - 3, 3
     - Failing step and slicer, section 3
   * - ``rc_flip``
     - in
     - 1
     - RC calibration comparator, through two synchronizing flops
   * - ``rc_rst``, ``rc_swap``
     - out
     - 1, 1
     - RC calibration reset and input swap. ``rc_rst`` is high and
       ``rc_swap`` low while ``rst_n`` is low.
   * - ``boost``
     - out
     - 3
     - CTLE boost code, 3 while ``rst_n`` is low and until the calibration
       sets it

3 Registers
===========

Table 3 gives the register map. Each address holds one 32-bit word, and
unused bits and addresses read 0.

.. list-table:: Table 3. Register map
   :header-rows: 1
   :widths: 14 18 10 58

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CONTROL
     - W
     - Bit 0 restarts training, bit 1 clears the error counts
   * - 0x01
     - STATUS
     - R
     - busy (0), done (1), fail (2), locked (3), step (6:4), fail_step
       (10:8), fail_code (15:12), fail_slicer (18:16). The RC calibration
       is step 6.
   * - 0x02
     - TRAIN_CYCLES
     - R
     - clk1g cycles of the last training
   * - 0x03 to 0x08
     - ERRORS0 to ERRORS5
     - R
     - Decision errors of slicer s since training or the last clear,
       saturating at 65535
   * - 0x09 to 0x0E
     - CODES0 to CODES5
     - R
     - Threshold code (7:0) and trim code (13:8) of slicer s
   * - 0x0F
     - BOOST
     - R/W
     - Applied boost code (2:0), code of Table 12 (6:4), channel-loss offset
       (11:8, two's complement, written here), summed count (25:16). The
       offset is added to the table's code, saturating at 0 and 7, from
       the next calibration on, so a write takes effect after a restart.
   * - 0x10
     - RC_COUNTS
     - R
     - Count with ``rc_swap`` low (8:0) and with it high (24:16)

4 Operating conditions
======================

Table 4 gives the conditions under which the figures of section 5 hold. The
far-end driver and the channel are the project's own bench models and not
part of the slice.

.. list-table:: Table 4. Operating conditions
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Supply
     - 0.665 to 0.735 V, 0.70 V typical
   * - Temperature
     - -40 to 105 C
   * - Transistors
     - ASAP7 typical, slow and fast models
   * - Resistors and capacitors
     - +-15 % and +-10 %, slow with slow transistors and fast with fast
   * - Corners judged
     - tt (0.70 V, 25 C), ss_hot (0.665 V, 105 C), ss_cold (0.665 V,
       -40 C), ff_cold (0.735 V, -40 C)
   * - Far-end driver
     - Current-mode PAM4, 600 mVppd, 10 ps edges from 20 to 80 %, 50 ohm a
       side to its own supply of 0.665 to 0.735 V
   * - Channel
     - Coupled differential RLGC trace of 8 dB at 8 GHz, 150 fF of pad and
       ESD capacitance a side at each end
   * - Clocks
     - clk0 and clk180, 8 GHz, through 50 ohm, placed by the bench at the
       model's eye centre in 1 ps steps
   * - Wire loads
     - 0.15 fF on every net of the slice, and 0.30 fF in the doubled run

5 Characteristics
=================

Every row of the specification and of the project's own is held at each
corner that the row names by ``signoff run signoff/cowlrx.toml``. The lane
rows come from one PRBS7 run of the whole transistor slice a corner, 127
compared symbols (254 bits) on the codes that the logic trained on that
corner's model. The model rows come from the peak-distortion model built
from block runs of the same corner. The figures at 2x come from the whole
configuration run with every wire load doubled.

.. include:: tables/runs.rst

.. include:: tables/rows.rst

Stretch rows are printed and gate nothing. The CTLE's rows at crossed
corners of transistors and passives are met since its bias comes from the
generator of Table 1, and the crossed-corner report gives every crossing
that was run. The ranges of the threshold and trim DACs are held at the
slicer input as the worst of 16 mismatch seeds at every corner, each seed
with its own mismatched slicer, DAC and gain stage. The slicer bench
starts every ramp from references settled under the slicer's kickback
(design notes, section 3.10), so it finds every threshold at every corner
with doubled wire loads, where the doubled-wire run of commit 98ff580
found no falling threshold at -300 mV at ff_cold.

The slicer offset after trim is measured as the chip calibrates. The
logic's offset step finds each seed's trim on the slicer input that the
seed's own mismatched gain stage presents with ``cal`` high, and the
trimmed offset is then searched on transistors with ``cal`` low at
threshold code 0. With ``cal`` high the gain stage's series switches cut the
slicer inputs off and tie them to its common mode, so that input stays
under 0.03 uV at every corner (``offset_cal_input``) and every seed's
offset step completes (``offset_cal_completes``). The lane's training votes
on the slicer inputs of a front-end run with ``cal`` high while the far end
sends PRBS7, and ``offset_cal_with_data`` holds the offset after trim that
it leaves on the nominal slicers, whose trims end at 0 or -1.

6 Training
==========

Training starts when ``rst_n`` is released, or on a write of 1 to bit 0 of
CONTROL, and takes the steps of Table 6 in order. A step that overruns its
time-out fails with code 4. The lengths are the logic bench's nominal case
in clk1g cycles of 1 ns. Each time-out is derived in ``rx_logic`` from the
step's longest length and two measurement slots of margin (the lock, from
16 attempts, and the RC calibration, from the largest count in Table 12),
and the build stops where one exceeds its step's budget (RC calibration
1 us, offset 1 us, centring 1.2 us, lock 1 us and the scans 6.5 us, 10.7 us
in all). One evaluate-and-check datapath serves the six slicers in turn,
which adds six cycles a pass to centring and the scans. On each corner's
own model the model bench's three trainings (nominal and a front-end offset
of +-75 mV) end within the 20 us limit, and the training_time row of
Table 5 holds the longest.

.. list-table:: Table 6. Training steps
   :header-rows: 1
   :widths: 20 50 15 15

   * - Step
     - Action
     - Nominal, cycles
     - Time-out, cycles
   * - RC calibration
     - Replica RC timed twice against clk1g, with the comparator's inputs
       straight and swapped, and the boost code looked up from the summed
       count
     - 271
     - 631
   * - Offset
     - ``cal`` asserted, thresholds at 0, each trim found by successive
       approximation with a majority vote a step
     - 355
     - 461
   * - Centring
     - Middle slicers set midway in the range of codes that gives 64 ones in
       127 symbols
     - 977
     - 1093
   * - Lock
     - PRBS7 checker seeded from the middle decisions and confirmed on two
       windows of 16 cycles
     - 33
     - 528
   * - Threshold scans
     - Every threshold set at the centre of its widest error-free run of
       codes, coarse then fine
     - 2729
     - 2845
   * - Total
     -
     - 4366
     - 5558

6.1 Boost calibration
---------------------

The CTLE's zero sits at 1/(2 pi RS CS), and RS and CS are kit passives that
move together by up to 1.65 times from fast to slow. The RC calibration
cell charges a replica of RS's kind (80 kohm times ``rscale``) into a
capacitor of CS's kind (1.8 pF times ``cscale``), and its comparator flips
when the replica passes half the supply, ln 2 R C after the release,
whatever the supply. The logic counts clk1g cycles from the release to the
flip twice, with the comparator's inputs straight and swapped, so that its
offset cancels in the sum, and looks up the code of Table 12. The code
holds RS times CS a side near 170 ps on every die. A sum outside 140 to 280
fails training at the RC calibration step, code 1 below and code 2 above,
a comparator that never flips fails with code 4 and one already flipped at
the release with code 5. The BOOST register adds a channel-loss offset of
-8 to +7 codes to the table's code, saturating at 0 and 7, for a channel
whose loss differs from the 8 dB one.

.. list-table:: Table 12. Summed count to boost code
   :header-rows: 1
   :widths: 40 20 40

   * - Summed count at 1 GHz
     - Code
     - Passives
   * - 270 to 280
     - 0
     -
   * - 237 to 269
     - 1
     - slow
   * - 211 to 236
     - 2
     -
   * - 191 to 210
     - 3
     - typical
   * - 174 to 190
     - 4
     -
   * - 159 to 173
     - 5
     -
   * - 147 to 158
     - 6
     - fast
   * - 140 to 146
     - 7
     -

Table 13 gives the flips, the summed count and the code that the logic set
at each corner and crossing, from the RC calibration block runs of the
frontend and model benches.

.. list-table:: Table 13. Boost calibration at each corner and crossing (schematic and logic)
   :header-rows: 1
   :widths: 30 18 12 8 32

   * - Corner and passives
     - Flips, straight and swapped (ns)
     - Summed count
     - Code
     - Run
   * - tt, typical
     - 100.34, 99.92
     - 199
     - 3
     - lane, commit e572262
   * - ss_hot, slow
     - 126.87, 126.38
     - 252
     - 1
     - frontend, commit e572262
   * - ss_cold, slow
     - 126.97, 126.38
     - 252
     - 1
     - frontend, commit fc0d916
   * - ff_cold, fast
     - 76.84, 76.48
     - 152
     - 6
     - frontend, commit fc0d916
   * - ss_hot, fast
     - 76.78, 76.38
     - 152
     - 6
     - frontend, commit e572262
   * - ss_cold, fast
     - 76.88, 76.44
     - 152
     - 6
     - make crossed, commit ef98cc9
   * - ff_cold, slow
     - 126.94, 126.42
     - 252
     - 1
     - make crossed, commit ef98cc9
   * - ff_cold at 105 C and 0.665 V, fast
     - 76.90, 76.56
     - 152
     - 6
     - make crossed, commit ef98cc9
   * - ff_cold at 105 C and 0.665 V, slow
     - 127.10, 126.66
     - 253
     - 1
     - make crossed, commit ef98cc9

Slow passives are rscale 1.15 and cscale 1.10, fast 0.85 and 0.90. Every
point falls at least 5 counts inside its code, and the supply and
temperature move the sum by one count at most.

7 Payload
=========

The gain stage is AC coupled behind the CTLE, so a long run of one sign
moves its baseline. The payload must be scrambled, and its running
disparity must stay within 57 symbols. The running disparity is the range,
largest less smallest, of the running sum of the symbol amplitudes over any
stretch of the payload, with the outer levels counted as +-1 and the inner
levels as +-1/3. Within that limit the baseline moves by at most 5 mV, which
the eye of section 5 holds with margin. The limit is the smallest over the
corners of Table 7, which gives, for each corner, the model bench's limit,
the wander of PRBS7 itself, the high-pass corner and the budgeted eye with
a fixed threshold at the limit, from the run named in section 5.

.. include:: tables/payload.rst

A scrambled payload of random symbols is not held to the limit at every
instant. Its baseline wanders by about 2.4 mV rms at ss_hot and 2.8 mV rms
at ff_cold, a first-order estimate from each corner's high-pass corner and
outer level (the symbols' mean square amplitude of 5/9, times half the
ratio of the symbol time to the coupling's time constant). The wander
therefore passes 5 mV now and then. Even at seven times its rms, about
20 mV, a fixed threshold keeps more than 50 mV of the budgeted eye at
ss_hot, but a link that must hold the 5 mV allowance at every instant
needs a DC-balanced line code.

8 Energy
========

Every supply pin of the slice is metered in the lane run, over the PRBS7
symbols that it compares, and its energy is divided by the bits carried.
Table 8 gives each block's share at tt, from the run named in section 5.
The termination's share is the far-end driver's current, drawn from
``vdd_term`` through the 50 ohm resistors, which the field often books to
the transmitter, so the total is given with and without it. The CTLE's
share includes the current into ``ibias``, whose generator the lane bench
powers from ``vdd_ctle``. The energy row of Table 5 holds
the total, clock buffer included, against 0.6 pJ/bit.

.. include:: tables/energy.rst

The termination takes 5.8 mA of the driver's 12 mA, not half, because the
channel's DC resistance of about 3.5 ohm a side sits in series with the
termination and not with the driver's own 50 ohm. The clock buffer's share
is small because its first stage is charged by the clock sources and the
slicers' clock gates are a few femtofarads each.

9 Logic implementation
======================

The training logic is placed and routed by the stock OpenROAD flow of the
ASAP7 platform (``flow/run.sh``). Synthesis maps at the slow corner for the
1 ns clk1g period, and the repairs see the slow and fast Liberty corners.
These are the kit's SS (100 C) and FF (25 C) views, and the derate of 5 %,
early and late, on cells and nets covers the specification's -40 C and
105 C ends. The constraints are in ps and fF. clk2g and clk1g arrive from
the transistor divider with clk1g 20 to 34 ps behind clk2g and 4 ps of
clock uncertainty, and ``d`` is taken as launched 0 to 35 ps after the falling edge
of clk2g. The clk2g captures are held from the falling edge of clk2g, so the
clk1g registers take data that changed 250 ps before their edge. Only the
two flops of the reset synchronizer have an asynchronous reset, and every
other register takes the retimed reset on clk1g. The divider holds clk2g and
clk1g low while ``rst_n`` is low, so those registers take their reset on the
first clk1g edge after release. The outputs other than ``cal``,
``word_valid``, ``done`` and ``fail`` are undefined from the fall of
``rst_n`` until that edge. Those four are held low by the retimed reset,
which falls at once with ``rst_n``. The flow maps to low-Vt
cells alone, and one evaluate-and-check datapath serves the six slicers'
threshold searches. Table 9 gives the routed logic from the flow's own
timing after extraction, from the flow bench of the 8-core CI run of
commit dc9913e.

.. list-table:: Table 9. Routed logic
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, ps
     - 77.7
     - 196.3
   * - Worst hold slack, ps
     - 36.4
     - 16.6
   * - Routing violations
     - 0
     -
   * - Cells without fill
     - 6390
     -
   * - Cell area, um2
     - 855.3
     -

.. image:: logic_layout.png
   :width: 60 %

The flow took 833 CPU seconds on two threads in the 8-core CI run of
commit dc9913e, most of it in detailed routing (design notes, sections 14
and 20.11). Every cell is padded by one site in detailed placement, which
takes pin access from 253 to under 45 CPU seconds (design notes, section
14.11). The layout picture is of the CI run of commit 2422ee2 and was not
drawn again.

10 Limits of the claims
=======================

The slice is offered with the following limits.

* No compliance with any interface standard. The channel and the far-end
  driver are the project's own models.
* No error rate. Each corner's lane run compares 127 PAM4 symbols (254
  bits), and ngspice's devices are silent in a transient run, so the run
  shows that the trained lane carries data and gives its eye, not a rate.
* The error rates of Table 10 are estimates of the model, from the
  peak-distortion eye less a voltage budget of the residual offset, half a
  threshold step and seven times the noise, and a timing budget of the
  jitter given there. The noise figures are ``.noise`` estimates: the slicer's
  is taken in its integration phase and leaves out the reference DAC's
  noise.
* No layout of the analog slice. The layout step on this kit is the wire
  load on every net, run at 1x and 2x. The logic is placed and routed
  (section 9), and its figures are the flow's own.
* One mismatch seed of the whole lane, outside CI (``make lane-mismatch``).
  The slicer offset and clock skew rows use 16 seeds a corner.

Table 10 gives the model's noise and jitter estimates and the error-rate
estimate of the worst eye at each corner, from the run named in section 5.

.. include:: tables/estimates.rst

11 Verification
===============

CI builds the logic, runs the unit tests and runs ``signoff run`` whole on
the sign-off configuration. Each planted fault of Table 11 is a patch
applied to a copy of the project, and its row must fail in that copy while
it passes in the project. The CI run of commit dc9913e, on a fresh clone
with an empty HOME on 8 cores with nothing else running, caught all four
faults with the figures of Table 11. It took 1180 s and 112.1 CPU minutes,
within the 30 minutes and 140 CPU minutes that CI is budgeted on 8 cores
(design notes, section 20.11).

.. list-table:: Table 11. Planted faults
   :header-rows: 1
   :widths: 22 42 18 18

   * - Fault
     - Slip
     - Row
     - Figure with the fault
   * - ctle_zero_both_sides
     - The fixed part of each side of the CTLE's zero bank sized for both
       sides, 710 fF in place of 355 fF
     - eye_width
     - 0.213 UI at ss_hot, 0.177 UI at ss_cold (model)
   * - term_per_side_100
     - Termination of 100 ohm a side, the differential value
     - return_loss
     - 6.27 to 9.10 dB over the four corners (schematic)
   * - gray_msb_swapped
     - Gray MSB taken from the lower slicer of each triple, LSB from the
       middle and upper
     - logic_failures
     - 3 failed cases (logic)
   * - flow_input_delay_extra_zero
     - Demultiplexer clock-to-q on ``d`` typed as 350 ps in place of 35 ps
     - setup_slack_slow
     - -71.1 ps at slow after global routing, where the flow stops (flow)
