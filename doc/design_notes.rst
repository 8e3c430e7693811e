.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

============
Design notes
============

Every figure below is from the schematic (transistors, no layout), simulated
with ``python -m cowlrx.spice run`` on the block bench of its section:
``benches/ctle.sp``, ``benches/gain_stage.sp`` and ``benches/frontend.sp``
for the front end, ``benches/slicer.sp`` and ``benches/slicer_dac.sp`` for
the slicer and DAC, ``benches/clock_buffer.sp`` and
``benches/demux_timing.sp`` for the clocking, and the lane bench
(``python -m cowlrx.lane``) for the benches and lane sections. Figures of
designs that were replaced come from the runs of those designs and were not
rerun.

1 Front end
===========

1.1 CTLE boost short at ss_hot
------------------------------

The first cut (RL 117 ohm, RS 215 ohm, CS 300 fF, 200-fin pair) gave 5.83 dB
of boost at ss_hot against the 6 dB row. At 105 C the pair's gm/I is only
about 11 /V, so both gm RL and the largest boost, 1 + gm RS / 2, were short.
RL was raised to 140 ohm and RS to 265 to 280 ohm, which gave 6.8 to 7.3 dB.

1.2 The gain stage loads the CTLE more than its stand-in
--------------------------------------------------------

The CTLE was first sized into 10 fF per side. The real gain stage presents a
28 fF coupling capacitor into a gate held near virtual ground, which cut the
ss_hot boost from 7.04 to 6.55 dB and moved the peak from 17 to 8.4 GHz. The
CTLE was resized to RL 150 ohm, RS 295 ohm, CS 335 fF and a 240-fin pair
(7.34 dB at ss_hot, ``benches/ctle.sp``).

1.3 Overshoot while resizing
----------------------------

A 280-fin pair with RL 155 ohm and RS 300 ohm left the pair 74 mV of VDS at
ss_cold, dropped the CTLE's level ratio to 0.92 at ss_hot and moved the DC
gain to -2.0 dB at ss_cold. The pair went back to 240 fins.

1.4 Pad-to-slicer gain at its floor
-----------------------------------

With RS at 310 ohm the pad-to-slicer gain at ss_hot was 1.02, at the 1.0
floor of the level budget. RS of 295 ohm gives 1.04 (``benches/frontend.sp``
at ss_hot). The margin is thin and is the first thing to revisit when the
slow-corner lane is closed.
The CTLE's low-frequency shelf (1.12) later raised it to 1.077, as the lift
has not fully decayed 1 ns after each step. The 10 MHz gain is unchanged.

1.5 Open-loop gain stage too variable and too compressive
---------------------------------------------------------

The self-biased complementary pair into a resistive load gave a gain of 1.39
to 2.40 and a level ratio of 0.63 to 0.76 over corners, because gm moves a
great deal with corner and the open-loop pair compresses at the outer levels.
Each half now has a 10 fF feedback capacitor from its output to its own gate,
so that the gain is the ratio of the 28 fF coupling capacitor to it and the
capacitor spread cancels. Each gate is biased from its own half's output
through 20 Mohm rather than from ``cm``, which still places it at the trip
point but does not multiply the stage's offset by its open-loop gain (a
10 mV offset would have become about 160 mV).

1.6 Gain below the capacitor ratio
----------------------------------

A 22/10 fF ratio gave only about 1.5, because the input devices' gate-drain
capacitance adds to the feedback capacitor and the loop gain is finite. The
input capacitor was raised to 28 fF.

1.7 Gain stage linearity at ss_hot
----------------------------------

With slvt pairs the stage's level ratio at ss_hot was 0.865, from low
open-loop gain at high temperature and large swing. Both pairs moved to lvt,
whose higher intrinsic gain raised it to 0.93. Larger feedback capacitors did
not help.

1.8 Gain stage start-up run aborts with the slicers as load
-----------------------------------------------------------

The block bench's power-up transient stopped with "Timestep too small" on
the input node at ss_hot and ss_cold once the six slicers were loaded, with
1, 10 and 100 ns ramps and with Gear integration. The stage alone starts
cleanly. The start-up run uses a 100 ns ramp and ``rshunt=1e12``, for that
run only. The cause was not found.

1.9 Start-up abort traced to the held slicers
---------------------------------------------

The abort of 1.8 is numerical, and the gain stage has one operating point.
The operating point puts every held slicer's latch on its balance, which
the DC solver accepts although it is unstable: q and qb of a reset slicer
both sit at 0.338 V at ss_hot. A supply ramp carries such a latch up
balanced until it resolves, or an evaluating latch flips at a clock edge,
and ngspice then fails the step. The node it names (``inp`` in the
gain-stage deck, ``ibias`` in the front-end deck) is only the first free
node of the deck. On the gain-stage deck a 10 ns ramp under trapezoidal
integration stopped at 5.5 ns at ss_hot and a 1 ns ramp under Gear at
0.2 ns, while 100 ns ramps ran through with the present cells and without
``rshunt``. Holding all six slicers in evaluation removed the abort at
ss_hot, holding all six in reset kept it, and 0.8 fF on q alone removed it
at ss_hot for every ramp and method tried, though a 1 ns ramp still
stopped at ss_cold. Gear, reltol of 1e-4, abstol of 1e-10 with chgtol of
1e-16, gmin of 1e-10, itl4 of 50 and ``rshunt=1e12`` all left a 10 ns ramp
of the front end aborting at ss_cold, and the same ramp ran through with
the step held to 10 ps, as did a clock edge after the ramp.

Nodesets that pulled the stage's gates and outputs apart in both
directions, and both high and both low, all returned the same operating
point at ss_hot and ss_cold. Of sixteen transients started from such
``.ic`` values, eight ran through and ended 1.7 to 3.5 mV from the
operating point after 3 us, still closing, and eight aborted as above.
Every direction returned in at least one run.

The front-end deck now ramps supplies, bias and pad currents over 100 ns
with all six slicers held in reset and a 1 ns step limit, loads q of each
slicer with a demultiplexer input as the slice does, and prints
``startup_error_mv`` after 3 us: 0.13, 0.47, 0.37 and 0.016 mV at tt,
ss_hot, ss_cold and ff_cold. The deck takes 61 to 79 s a corner against
60 to 72 s before. The gain-stage deck drops its ``rshunt`` and starts at
every corner.

1.10 Eye width short at the slow corners
----------------------------------------

The peak-distortion model gave a worst-case eye width of 0.198 UI at ss_hot
and 0.213 UI at ss_cold against the 0.25 UI row (0.307 UI at tt). At ss_hot
the slicer pulse had a 425 mV main cursor, post-cursors of -11, -53 and
-19 mV at 1 to 3 UI and a positive tail of 1 to 4 mV a UI that ran past
25 UI, so the other samples added up to 0.32 of the DC level. Ideal filters
applied to the recorded ss_hot slicer waveform, ahead of the model's fit,
showed where the width was lost. A shelf 4 to 16% down below 60 to 500 MHz
reached at most 0.244 UI, because it also deepens the undershoot at 2 to
3 UI. A pole-zero pair that took about 2 dB off the peaking between 1.2 and
2.5 GHz reached 0.26 to 0.28 UI alone and up to 0.33 UI with an 8% shelf,
and it cut post2 to about -20 mV. Much of the undershoot at 2 UI therefore
came from the CTLE's peaking rather than from the pads.

1.11 Less peaking
-----------------

A 270 fF zero capacitor alone, which moves the zero from 1.6 to 2 GHz, gave
0.268 UI at ss_hot and 0.297 UI at ss_cold. The width kept rising as the
capacitor fell (0.372 UI at ss_hot with 240 fF and the shelf of 1.12,
0.403 UI with 210 fF), and each 10 fF cost 0.06 to 0.09 dB of ss_hot boost.

1.12 Shelf in the CTLE
----------------------

A series branch of 2.2 kohm and 400 fF across the degeneration resistor
shunts it above about 150 MHz and lifts the CTLE's gain there by about 7%
(at ss_hot with a 270 fF zero capacitor, 0.758 against 0.710 at 500 MHz and
0.686 at 10 MHz either way). It leaves the DC operating point, the headroom
rows and the 10 MHz gain alone. With the 335 fF zero capacitor it gave
0.279 UI at ss_hot, as post2 only moved from -53 to -46 mV. With the 270 fF
capacitor it gave 0.346 and 0.381 UI at ss_hot and ss_cold, with 7.00 and
8.03 dB of boost. The CTLE uses 240 fF with the shelf, which keeps 0.74 dB
above the 6 dB boost row at ss_hot and gives 0.372 UI at ss_hot and
0.408 UI at ss_cold (``signoff sim`` of the model bench), with post2 at
-24 mV at ss_hot instead of -53 mV. The 10 dB channel's eye at ss_hot went
from 0.103 to 0.274 UI.

1.13 CTLE short of its rows at two crossed corners
--------------------------------------------------

With slow transistors and fast passives (rscale 0.85, cscale 0.90) the
boost falls to 5.06 dB at ss_hot and 5.73 dB at ss_cold, because RS at 0.85
of its value lowers the largest boost and the zero moves up by 30%. With
fast transistors and slow passives at ff_cold the input pair keeps 56.5 mV
of VDS, because RL at 1.15 times its value drops the output common mode.
Two trials were run at the crossings (``doc/crossed_corners.rst``, section
5). A zero capacitor of 300 and 360 fF gave 5.65 and 6.05 dB at the ss_hot
crossing, but the smaller capacitor is what opened the eye width (1.11).
Loads of 140 ohm gave 62.4 mV at the ff_cold crossing with the CTLE before
its shelf, but cost 0.55 dB of DC gain at ss_hot, where the pad-to-slicer
gain sits near its floor. Neither trial was kept. Both cases are held by
rows of the project's own. Section 16 records the later attempts, and
section 16.5 the bias generator and transistor zero that meet both rows.

1.14 Zero bank with a boost code
--------------------------------

The zero of 16.5, two inverted ``nmos_slvt`` devices of 11000 fins, grows
from 577 fF a side at ss_hot to 857 fF at ff_cold, so it follows the
transistors and not the passives. With slow passives at ff_cold (rscale
1.15, cscale 1.10) the zero falls to 1.0 GHz and the model bench's eye width
is 0.085 UI (commit 31dd115). A fixed capacitor cannot hold both crossings,
because RS times CS moves by 1.65 times between ss with fast passives and
ff_cold with slow passives. The zero is now a bank of ideal capacitors with
cscale, set by a 3-bit boost code that the RC calibration of 1.15 chooses,
so that RS times CS a side stays near 170 ps on every die.

Each side of the bank is a fixed 355 fF and three sections of 55, 110 and
220 fF (times cscale) from the source node to vss. Each section returns to
vss through an ``nmos_slvt`` switch whose gate is its code bit. The switch's
drain and source sit at 0 V, so the code's full swing is its VGS and no DC
crosses an open switch. Table 50 gives the switch figures, from operating
point and AC runs of single devices with the kit's SS and FF models at
105 C and -40 C.

.. list-table:: Table 50. Bank switch, nmos_slvt
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - ss_hot
     - ff_cold
   * - On-resistance, VGS at vdd, a fin (kohm)
     - 6.63
     - 3.94
   * - Open drain capacitance, gate at vss, a fin (fF)
     - 0.0106
     - 0.0120
   * - Gate capacitance of ``boost2`` (1440 fins), on and off (fF)
     - 80.5, 30.6
     - 122.7, 34.6

The fins follow each section (180, 360 and 720 a side), so every closed
section has a Ron times C of 2.2 ps at ss_hot, a corner near 70 GHz, and
its Ron (37 ohm for the smallest) stays well under the 136 to 184 ohm of
RS/2. An open switch leaves its drain capacitance in series with its
section, 13 to 15 fF a side with all three open, which is the one part of
the bank that still follows the transistors. Leakage does not matter, as an
open switch holds no voltage. The code pins load the logic with at most
123 fF (``boost2``), held static.

The bank was sized on copies of the frontend deck, cut to its operating
point and AC run, with the CTLE of this section and the code tied by hand
(schematic, working tree of commit 1d24fb9). Table 51 gives the boost at
8 GHz and the gain at 2 GHz over DC for every code at each corner and
crossing. The code that the calibration chooses at each point (1.15) is in
bold. The 2 GHz lift is the peaking that narrowed the eye in 1.10 and 1.11.
With the transistor zero it ran from 2.21 dB (ss_hot, fast passives) to
5.70 dB (ff_cold, slow passives). At the chosen codes it runs from 2.40 to
3.06 dB.

.. list-table:: Table 51. Boost at 8 GHz and gain at 2 GHz over DC (dB) by code
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Corner, rscale and cscale
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt, 1.00 and 1.00
     - 6.64, 1.95
     - 7.17, 2.25
     - 7.60, 2.55
     - **7.95, 2.86**
     - 8.24, 3.17
     - 8.48, 3.48
     - 8.68, 3.78
     - 8.86, 4.07
   * - tt, 0.85 and 0.90
     - 5.49, 1.50
     - 6.04, 1.70
     - 6.51, 1.91
     - 6.91, 2.13
     - 7.25, 2.36
     - 7.54, 2.59
     - **7.79, 2.82**
     - 8.00, 3.05
   * - tt, 1.15 and 1.10
     - 7.57, 2.50
     - **8.04, 2.90**
     - 8.41, 3.30
     - 8.70, 3.69
     - 8.94, 4.07
     - 9.14, 4.43
     - 9.30, 4.78
     - 9.44, 5.11
   * - ss_hot, 1.15 and 1.10
     - 6.55, 2.26
     - **6.95, 2.60**
     - 7.25, 2.94
     - 7.49, 3.28
     - 7.69, 3.61
     - 7.85, 3.93
     - 7.98, 4.24
     - 8.09, 4.53
   * - ss_hot, 0.85 and 0.90
     - 4.63, 1.33
     - 5.10, 1.49
     - 5.50, 1.66
     - 5.83, 1.83
     - 6.11, 2.02
     - 6.35, 2.21
     - **6.55, 2.40**
     - 6.73, 2.60
   * - ss_cold, 1.15 and 1.10
     - 7.32, 2.43
     - **7.77, 2.83**
     - 8.12, 3.22
     - 8.40, 3.61
     - 8.63, 3.98
     - 8.82, 4.34
     - 8.97, 4.68
     - 9.10, 5.00
   * - ss_cold, 0.85 and 0.90
     - 5.28, 1.44
     - 5.83, 1.63
     - 6.28, 1.84
     - 6.66, 2.06
     - 6.99, 2.28
     - 7.27, 2.51
     - **7.51, 2.74**
     - 7.71, 2.96
   * - ff_cold, 0.85 and 0.90
     - 5.98, 1.60
     - 6.60, 1.81
     - 7.14, 2.04
     - 7.60, 2.28
     - 8.00, 2.52
     - 8.34, 2.77
     - **8.63, 3.01**
     - 8.89, 3.26
   * - ff_cold, 1.15 and 1.10
     - 8.28, 2.64
     - **8.84, 3.06**
     - 9.28, 3.48
     - 9.64, 3.90
     - 9.93, 4.30
     - 10.18, 4.69
     - 10.38, 5.06
     - 10.55, 5.42

The first bank tried had 395 fF fixed and steps of 48 fF (codes 0 to 7
giving 395 to 731 fF times cscale). Its boost with fast passives at ss_hot
was 6.56 dB at code 6 and its lift with slow passives at ff_cold 2.94 dB at
code 0, but the tt count of 1.15 fell 0.8 counts from the boundary between
codes 2 and 3, and the fast and slow counts sat 2 to 3 counts from a
boundary. The fixed part and the step were then chosen so that the three
passive points (rscale times cscale of 0.765, 1 and 1.265) fall in the
middle of codes 6, 3 and 1, which leaves codes 7 and 0 free for a
channel-loss offset.

1.15 RC calibration cell
------------------------

``rc_cal`` charges a replica of RS's kind, 80 kohm times rscale, into an
ideal 1.8 pF times cscale from vdd. A comparator flips ``flip`` high when the
replica passes half of vdd, taken from two equal resistors, so the flip comes
ln 2 times R C after ``rst`` falls, 99.8 ns at tt, whatever the supply. A
resistor pair is used because its ratio holds at every corner, where a
transistor reference would move with the corner. A ``swap`` pin exchanges
the replica and the reference at the comparator's inputs, and ``flip`` then
falls at the crossing. An ``nmos_rvt`` reset switch
of 40 fins holds the replica within 0.85 to 2.0 mV of vss and leaks about
5 nA at ss_hot against 3.6 uA of charging current at the flip. ``rvt`` was
chosen because it leaks 14.7 nA per 100 fins at ss_hot and 0.45 V, against
730 nA for ``slvt``, with 25% more on-resistance.

The comparator has a PMOS-input first stage, since both inputs sit near
mid-rail, with an NMOS mirror load. The second stage's NMOS is sized as the
mirror diode and its PMOS carries one share of the tail, so the second stage
balances where the first does and adds no offset. A 4-fin ``pmos_lvt``
diode into 100 kohm times rscale biases both (3.7 uA at ss_hot, 5.1 uA at
ff_cold). Once released, the cell draws 9.9 uA at ss_hot and 14.7 uA at
ff_cold, since it has no enable.

The first cell compared the replica with the reference once. At tt, 10 mV
of ``delvtrand`` on one device of its first stage moved the flip by +4.7%
and -3.6% (``Nprep``) and by -3.5% and +4.6% (the mirror diode ``Nmd``),
about half a code step, and the project's mismatch draws 10 mV sigma on
every device. The logic therefore runs the calibration twice, with ``swap``
low and high, and adds the two counts, so the comparator's offset cancels.
Through rvt transmission gates on the comparator's inputs, the same 10 mV
on ``Nprep`` or ``Nmd`` moves each run by about 4% and the mean of the two
by at most 0.07%, and on the second stage's NMOS the mean by 0.002%
(copies of the bench's tt run, schematic).

The time constant was chosen for the count's resolution. Over the 1.65
times spread each flip moves from 76 to 127 ns, so the two runs' clk1g
counts add to 152 to 253, and one code step (8 to 13% of CS where it is
used) is 12 to 33 counts of the sum wide. The sum's quantization of up to
two clk1g periods is at most 1.3% of the shortest. Half the constant would
leave 6 counts between adjacent codes at fast passives, and a longer one
would take more of the 1 us that the calibration has, which now holds two
runs of up to 127 ns with their resets.

Table 52 gives the bench at every corner and at the crossings (``signoff sim
signoff/cowlrx.toml rc_cal --corner C [--at rscale=.. --at cscale=..]``,
schematic, commit 73419e4). The mean of the two flips comes 0.29 to 0.49%
after ln 2 R C at every point, 0.62 ns at most, and moves by 0.20% across
the points, well under one count. At tt the mean came at 100.14 ns with
0.665 V and 100.12 ns with 0.735 V (``--at vdd=0.665,0.735``), against
100.13 ns at 0.70 V. The single-run cell of commit ceceddc gave 0.45 to
0.63% at the same points. The bench takes 5.1 s of CPU a corner (user and
system, ``/usr/bin/time -v`` on one core, ss_hot and ff_cold together), as
its transients step at 50 ps, which moves each flip by at most 0.01 ns
against 20 ps steps.

.. list-table:: Table 52. RC calibration bench
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner, rscale and cscale
     - Flip (ns)
     - Flip swapped (ns)
     - Summed count at 1 GHz
     - ln 2 R C (ns)
     - Error of the mean (%)
     - Replica at release (mV)
   * - tt, 1.00 and 1.00
     - 100.34
     - 99.92
     - 199
     - 99.81
     - 0.32
     - 1.27
   * - tt, 0.85 and 0.90
     - 76.80
     - 76.44
     - 152
     - 76.36
     - 0.34
     - 1.49
   * - tt, 1.15 and 1.10
     - 126.88
     - 126.39
     - 252
     - 126.26
     - 0.29
     - 1.10
   * - ss_hot, 1.15 and 1.10
     - 126.87
     - 126.38
     - 252
     - 126.26
     - 0.29
     - 1.49
   * - ss_hot, 0.85 and 0.90
     - 76.78
     - 76.38
     - 152
     - 76.36
     - 0.29
     - 2.01
   * - ss_cold, 1.15 and 1.10
     - 126.97
     - 126.38
     - 252
     - 126.26
     - 0.33
     - 1.19
   * - ss_cold, 0.85 and 0.90
     - 76.88
     - 76.44
     - 152
     - 76.36
     - 0.40
     - 1.61
   * - ff_cold, 0.85 and 0.90
     - 76.84
     - 76.48
     - 152
     - 76.36
     - 0.39
     - 1.15
   * - ff_cold, 1.15 and 1.10
     - 126.94
     - 126.42
     - 252
     - 126.26
     - 0.33
     - 0.85
   * - ff_cold at 105 C and 0.665 V, 1.15 and 1.10
     - 127.10
     - 126.66
     - 253
     - 126.26
     - 0.49
     - 1.01

Table 53 gives the count-to-code table. It holds RS times CS a side at
170 ps, taking each code's capacitance as 366 + 55 k fF times cscale (the
fixed part with an allowance of 11 fF for the open switches), so that the
boundary between codes k and k + 1 lies at the summed count
106200 / (366 + 55 (k + 0.5)). The three passive points fall at least
5 counts inside their codes.

.. list-table:: Table 53. Summed count to boost code
   :header-rows: 1
   :widths: 30 20 50

   * - Summed count at 1 GHz
     - Code
     - Where it falls
   * - 270 and above
     - 0
     - beyond the passives' spread
   * - 237 to 269
     - 1
     - slow passives (252, 253 hot)
   * - 211 to 236
     - 2
     -
   * - 191 to 210
     - 3
     - typical passives (199)
   * - 174 to 190
     - 4
     -
   * - 159 to 173
     - 5
     -
   * - 147 to 158
     - 6
     - fast passives (152)
   * - 146 and below
     - 7
     - beyond the passives' spread

1.16 Front end at the calibrated code
-------------------------------------

The frontend deck drives the code pins from ``boost_code``, 3 unless a run
sets it, and prints the code it drove (``boost_code_set``). Each corner and
crossing was run with the code of Table 53 for the summed count of
Table 52, set by hand (``signoff sim signoff/cowlrx.toml frontend --corner C --at
rscale=.. --at cscale=.. --at boost_code=K``, schematic, commit ceceddc). The
``at`` of each run replaces the rows' own, so every row of the deck was
judged at that point. Table 54 gives the figures. Every frontend row held at
every point.

.. list-table:: Table 54. Frontend rows at the calibrated code
   :header-rows: 1
   :widths: 24 6 8 8 8 8 8 8 7 7 8

   * - Corner, rscale and cscale
     - Code
     - Boost (dB)
     - DC gain (dB)
     - Return loss (dB)
     - Pair VDS (mV)
     - Tail VDS (mV)
     - Pair VDS, far end high (mV)
     - Level ratio
     - Start-up error (mV)
     - Bias (uA)
   * - tt, 1.00 and 1.00
     - 3
     - 7.95
     - -3.46
     - 13.88
     - 124.8
     - 148.7
     - 110.8
     - 0.957
     - 0.141
     - 98.2
   * - tt, 0.85 and 0.90
     - 6
     - 7.79
     - -3.66
     - 14.59
     - 140.7
     - 157.9
     - 127.3
     - 0.970
     - 0.0159
     - 117.1
   * - tt, 1.15 and 1.10
     - 1
     - 8.04
     - -3.30
     - 12.20
     - 111.8
     - 140.8
     - 97.6
     - 0.941
     - 0.658
     - 84.6
   * - ss_hot, 1.15 and 1.10
     - 1
     - 6.95
     - -3.54
     - 12.28
     - 125.2
     - 110.9
     - 100.4
     - 0.921
     - 0.544
     - 94.1
   * - ss_hot, 0.85 and 0.90
     - 6
     - 6.55
     - -3.94
     - 14.64
     - 158.9
     - 125.0
     - 134.1
     - 0.959
     - 0.0142
     - 128.3
   * - ss_cold, 1.15 and 1.10
     - 1
     - 7.77
     - -3.32
     - 12.25
     - 154.1
     - 97.7
     - 118.6
     - 0.934
     - 0.542
     - 73.1
   * - ss_cold, 0.85 and 0.90
     - 6
     - 7.51
     - -3.66
     - 14.64
     - 181.4
     - 109.4
     - 150.8
     - 0.973
     - 0.0075
     - 102.5
   * - ff_cold, 0.85 and 0.90
     - 6
     - 8.63
     - -3.21
     - 14.54
     - 127.0
     - 193.8
     - 127.0
     - 0.974
     - 0.0171
     - 108.3
   * - ff_cold, 1.15 and 1.10
     - 1
     - 8.84
     - -2.88
     - 12.11
     - 99.7
     - 172.3
     - 99.7
     - 0.948
     - 0.778
     - 79.4
   * - ff_cold at 105 C and 0.665 V, 1.15 and 1.10
     - 1
     - 7.87
     - -3.25
     - 12.16
     - 81.9
     - 132.3
     - 65.1
     - 0.900
     - 0.618
     - 96.2


The boost with fast passives is 6.55 dB at ss_hot and 7.51 dB at ss_cold,
against 6.45 and 7.52 dB with the transistor zero (16.5), and the boost at
ff_cold with slow passives falls from 10.76 to 8.84 dB. The bank leaves
the operating point alone. At ss_hot with fast passives the pair VDS
(158.89 mV), the tail VDS (125.04 mV) and the bias current (128.28 uA) are
those of the transistor zero to the digits printed, and the DC gain moved by
0.0002 dB (frontend bench at ss_hot on commit 1d24fb9). The level ratio at
ss_hot is 0.921, against 0.925. The runs took 101 to
117 s of CPU each, as each also ran the point of the row held at 105 C and
0.665 V.

Returning the bank to vss also takes the supply out of the source nodes.
With 1 V of AC on the deck's vdd at 3.16 GHz and the driver quiet, the
CTLE's output common mode moves by 1.40 V/V with the transistor zero and
by 0.53 V/V at code 1 and 0.39 V/V at code 6 (ss_hot, copies of the frontend
deck cut to their operating point and AC run).

The frontend bench at ss_hot, with its four points on one core, took 164.6,
196.6 and 170.4 s of CPU (user and system, ``/usr/bin/time -v``) on commit
1d24fb9 and 192.8, 192.4 and 168.9 s on commit 1aefbaa, so the change lies
within the machine's spread from run to run. In ngspice's own count the bank
adds 3% to the iterations of the level run and 0.1% to the start-up run, at
the same time points. The RC calibration bench adds 5.1 s a corner, 20 s
for the four corners of its row.

With the frontend deck's default code of 3 a run without ``boost_code``
would leave the fast-passive crossing at ss_hot at 5.83 dB, under the 6 dB
row (Table 51), until the logic's calibration sets the code.

1.17 Eye width at the calibrated code
-------------------------------------

The model bench was run in copies of commit ceceddc whose block decks
(``cowlrx/blocks.py``) tie the CTLE's code pins to the code of Table 53 for
the point, set by hand for each run, since the product's block decks do not
drive them yet (``signoff sim signoff/cowlrx.toml model --corner C --at
rscale=.. --at cscale=..``, schematic). Table 55 gives its figures, with the
eye width of the transistor zero from the model bench: ss_hot and ss_cold
from Table 18 (commit 26ee47d), tt and ff_cold from 16.5 (commit 8484a95)
and ff_cold with slow passives from commit 31dd115. The eye width holds
0.25 UI at every point with at least 0.15 UI to spare, 0.451 UI at ff_cold
with slow passives and 0.465 UI at ss_hot with fast passives. The main
cursor at ff_cold with slow passives is 1.04 of the DC level, against 1.30
with the transistor zero.

.. list-table:: Table 55. Model bench at the calibrated code
   :header-rows: 1
   :widths: 22 6 9 9 9 9 9 9 9 9

   * - Corner, rscale and cscale
     - Code
     - Eye width (UI)
     - Through 10 dB (UI)
     - At a gain of 0.95 (UI)
     - Budgeted eye at 0.95 (mV)
     - Smallest eye (mV)
     - Main cursor share
     - ISI share
     - Eye width, transistor zero (UI)
   * - tt, 1.00 and 1.00
     - 3
     - 0.468
     - 0.386
     - 0.459
     - 93.9
     - 139.5
     - 1.033
     - 0.134
     - 0.391
   * - ss_hot, 1.15 and 1.10
     - 1
     - 0.407
     - 0.303
     - 0.399
     - 94.5
     - 137.0
     - 0.980
     - 0.118
     - 0.353
   * - ss_hot, 0.85 and 0.90
     - 6
     - 0.465
     - 0.367
     - 0.459
     - 94.0
     - 127.8
     - 1.001
     - 0.090
     - not run
   * - ss_cold, 1.15 and 1.10
     - 1
     - 0.411
     - 0.325
     - 0.402
     - 95.5
     - 145.9
     - 1.009
     - 0.166
     - 0.339
   * - ss_cold, 0.85 and 0.90
     - 6
     - 0.487
     - 0.414
     - 0.479
     - 96.3
     - 139.9
     - 1.035
     - 0.115
     - not run
   * - ff_cold, 0.85 and 0.90
     - 6
     - 0.517
     - 0.455
     - 0.509
     - 89.8
     - 133.2
     - 1.067
     - 0.136
     - 0.382
   * - ff_cold, 1.15 and 1.10
     - 1
     - 0.451
     - 0.377
     - 0.442
     - 89.6
     - 143.7
     - 1.041
     - 0.179
     - 0.085


Every training finished, in 4.095 us, and every model row held. Each run
took 346 to 446 s of CPU. Signoff returned 1 from each, because the row
``xtalk_eye_width`` reads a figure that the model bench does not print yet
(the crosstalk lane's), and the bench is unchanged here.

1.18 Work left on the boost setting
-----------------------------------

The bank, the calibration cell and their benches are in place, but nothing
sets the code yet. The slice ties it to 3 on fixed nets, the frontend deck
takes it from ``boost_code``, and the block decks of the Python benches
(``cowlrx/blocks.py``) and the CTLE block deck (``benches/ctle.sp``) still
instantiate the CTLE with seven pins, so the model, lane, logic and noise
benches stop at ngspice's pin count until they drive the code. The runs of
1.17 patched the block decks in copies.

The logic's calibration step (step 0 of training) runs twice, with
``swap`` low and then high. Each run holds ``rst`` high for at least 20 ns
(the replica discharges through 208 ohm at ss_hot with a time constant of
0.4 ns), releases it on a clk1g edge and counts clk1g edges until it
samples ``flip`` changed through a synchronizer (high with ``swap`` low,
low with it high). The two counts are added and the sum mapped through
Table 53, less twice the synchronizer's fixed latency. A sum below 140 or
above 280, which no passive corner gives, and a ``flip`` already changed at
the release are failures. Each run's time-out follows from the slow end,
127 counts and the latency, with a margin (for example 160 counts), and a
flip that never comes must end in it. The logic bench then needs cases for
the nominal, fast and slow sums, a stuck-low and a stuck-high ``flip``, a
comparator offset that splits the two counts, and a sum outside the table, and the lane and model benches the calibrated code
in place of the fixed one. The eye-width rows at ff_cold with slow passives
and at ss with fast passives are still to be written. The planted zero
fault ``ctle_zero_both_sides`` now doubles the bank's fixed part (710 fF a
side). In copies with the code at 1 and the block decks patched as in 1.17
it takes the model bench's eye width to 0.230 UI at ss_hot and 0.189 UI at
ss_cold, so ``eye_width`` fails at both of its corners, at ss_hot by
0.020 UI only. The row ``rc_cal_flip`` holds the mean of the two flips within 1% of
ln 2 R C at the four corners (0.29 to 0.39%), since the table puts each
passive corner at least 5 counts of the sum inside its code and the sum's
quantization takes up to 1.3% of the shortest.

1.19 Boost code from the logic in every bench
---------------------------------------------

The slice now carries the calibration cell, as its last instance so that
the mismatch draws of every other instance keep their order, on the CTLE's
supply pin, and the code pins ``boost2`` to ``boost0``, ``rc_rst``,
``rc_swap`` and ``rc_flip``. The code pins and the cell's reset and swap
carry their wire load in the cell that receives them.

Every bench that makes block runs (lane, model, logic, lane with mismatch)
starts with the calibration. The calibration cell's deck runs with the
bench's own copy of the cell, and its two flips go to the logic's
calibration step alone (``rx_logic`` in a calibration-only scenario, section
7). Every front-end block run, the noise estimate included, then runs at the
code that the step set, so the model's pulse comes from one set of block
runs a corner at the calibrated code. The training that follows runs the
step again on the same flips, and a bench whose training sets another code
than its block runs fails. The frontend bench became a command bench
(``cowlrx/frontend.py``) that makes the same calibration and runs the
frontend deck at the code, and fails where the deck reports another code
than the one set.

Table 57 gives the first runs at the calibrated code (``signoff sim
signoff/cowlrx.toml BENCH --corner C [--at rscale=.. --at cscale=..]``,
commit e572262, schematic, lane and model). Every code is the one that
Table 53 gives for the point, the boost and eye widths agree with the runs
of 1.16 and 1.17 whose code was set by hand, and every row held. The lane at
tt made no error on the code the logic set, with a smallest eye of
167.0 mV and a model error of 1.67%, against 138.9 mV and 5.05% with the
transistor zero (CI run of commit 2422ee2). Training takes 4.32 to
4.37 us, 0.27 us more than before for the calibration step.

.. list-table:: Table 57. Runs at the code that the logic calibrated
   :header-rows: 1
   :widths: 18 26 12 12 8 24

   * - Bench
     - Corner, rscale and cscale
     - Flips (ns)
     - Summed count
     - Code
     - Figures
   * - frontend
     - ss_hot, 0.85 and 0.90
     - 76.78, 76.38
     - 152
     - 6
     - boost 6.55 dB
   * - model
     - ss_hot, 0.85 and 0.90
     - 76.78, 76.38
     - 152
     - 6
     - eye width 0.465 UI, through 10 dB 0.367 UI
   * - model
     - ff_cold, 1.15 and 1.10
     - 126.94, 126.42
     - 252
     - 1
     - eye width 0.451 UI, through 10 dB 0.377 UI
   * - lane
     - tt, 1.00 and 1.00
     - 100.34, 99.92
     - 199
     - 3
     - 0 errors in 127, eye 167.0 mV, model error 1.67%, 0.2099 pJ/bit

The calibration adds about 10 s of CPU to each bench run, its 5 s deck and
the logic's start-up. The lane at tt took 655 s (user and system,
``/usr/bin/time -v`` on two cores), the model bench 245 s at ff_cold with
slow passives and 234 s at ss_hot with fast passives on three cores, and
the frontend bench at ss_hot with its four points on one core 209.6 s,
against 164.6 to 196.6 s before the bank (1.16).

Each run of the logic's step times out 283 cycles after its release, not
after the 160 counts that 1.18 suggested. A run of 160 counts would report
a summed count above 280 as a time-out, where a single count above 280
already puts the sum out of the table and names the high end (section
7.9).

1.20 Calibration short that amplified the gain stage's mismatch
---------------------------------------------------------------

``cal`` closed 4-fin switches across the gain stage's gates and 8-fin
switches across its outputs. Tying the gates together took away the bias
that each half takes from its own output through its 20 Mohm resistor, so
the two halves' trip points differed by their mismatch and the stage
amplified the difference open loop. The 8-fin output switches could not hold
the outputs of the 144- and 192-fin pairs together, and above about 1 GHz
they did not act at all, so the far end's PRBS7 passed them as well. The
trims then cancelled the stage's amplified mismatch and the data, not the
slicer offsets, and a die beyond the trim's reach failed the offset step.
The benches had not shown it, because the mismatch bench gave the logic an
input of exactly 0 mV while ``cal`` was high, and no bench ran the offset
step with data at the pads. Both now do (section 8.13). On the old short at
tt (``signoff sim``, commit 03d8ab1, schematic) the worst offset after trim
of 16 seeds was 73.6 mV, the slicer input with ``cal`` high reached 86.5 mV
(51.4 mV sigma), 3 seeds saturated a trim, and the lane's training, on the
slicer inputs of a front-end run with ``cal`` high that still carried
642 mVpp of data, left its nominal slicers up to 12.3 mV from zero.

Series switches (``Nser*``) now join the stage's outputs to the slicer
inputs, and with ``cal`` high they open while 4-fin switches tie the slicer
inputs together and to ``cm``. The gate switches are gone, so the stage
runs on with its own bias and its offset stays off the slicers. Table 58
gives the attempts, each with the slicer input that ``cal`` high leaves with
10 mV on each of the four pair devices in the sense that adds (19.4 mV at
the slicers with ``cal`` low) and the data passed at 8 GHz. Each is the gain
stage bench at tt (``python -m cowlrx.spice run benches/gain_stage.sp``,
schematic, commit ef61786 with each row's gain stage in place).

.. list-table:: Table 58. Calibration short, attempts at tt
   :header-rows: 1
   :widths: 34 16 14 36

   * - Short
     - Slicer input with cal high (mV)
     - Data at 8 GHz (dB)
     - Result
   * - Gates and outputs shorted, 4 and 8 fins (before)
     - 100.3
     - +0.6
     - The stage's mismatch amplified
   * - Outputs alone, 8 fins
     - 16.6
     - +0.9
     - Each slicer trimmed against the stage's offset
   * - Gates and outputs, outputs 64 fins
     - 14.1
     - -11.4
     - Not kept
   * - Outputs alone, 64 fins
     - 8.3
     - -10.0
     - Not kept
   * - Series switches of 12 and 16 fins, inputs tied to ``cm``
     - 0.00
     - -166
     - Lane's level means 4.43 mV off the model at tt (0.97 mV before)
   * - Series switches of 48 and 64 fins (kept)
     - 0.00
     - -163
     - Level means 1.48 mV off, gain stage bandwidth 15.7 GHz at ss_cold

The series switches' resistance sits between the stage and the slicers'
kickback, which the model's PRBS block run, with its slicers idle, does not
hold. Table 59 gives the lane at tt for each size of the series switches
(``signoff sim`` of the lane bench on commit 725d63b with the sizes
changed) and the gain stage bench's bandwidth at ss_cold. The 48- and 64-fin
switches were kept, as the level means come back near the model without
losing more bandwidth than the 12 GHz that the slicers need.

.. list-table:: Table 59. Series switch size against the model's agreement
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - N and P fins
     - Differential output resistance at 4 GHz (ohm)
     - Level means off the model (mV)
     - Eye centres off the model (mV)
     - Bandwidth at ss_cold (GHz)
   * - none (before)
     - 386
     - 0.97
     - 1.97
     - 18.4
   * - 12, 16
     - 1183
     - 4.43
     - 4.46
     - 17.0
   * - 24, 32
     - 783
     - 3.16
     - 3.07
     - 16.7
   * - 36, 48
     - 649
     - 2.13
     - 2.28
     - 16.2
   * - 48, 64
     - 582
     - 1.48
     - 2.19
     - 15.7
   * - 64, 96
     - 524
     - 0.60
     - 1.73
     - 14.8

With the kept switches the gain stage bench (``python -m cowlrx.spice run
benches/gain_stage.sp``, commit 43ce045) gives 19.6, 16.2, 15.7 and
23.8 GHz of bandwidth at tt, ss_hot, ss_cold and ff_cold, against 22.8,
19.0, 18.4 and 27.4 GHz before, with the gain and levels unchanged to
0.1 mV. With the four pair devices shifted, ``cal`` high leaves at most
0.02 uV at the slicers and the data at 4 and 8 GHz at -114 dB or less at
every corner. The ``cal`` pin now carries the series switches' gates, 9.9 fF
at ff_cold against 1.3 fF before, and the flow's constraints give it 12 fF.
The offset step's wait for the data to leave the slicers is kept, since the
short now acts within its first settling count.

2 Benches and tools
===================

2.1 XSPICE bridges delay by a nanosecond
----------------------------------------

The behavioural slicer's decisions came out eight clock cycles late, because
``adc_bridge`` defaults to 1 ns rise and fall delays. Every bridge and gate
model of the stand-ins now sets its delays to a picosecond.

2.2 Behavioural demultiplexer launched before it shifted
--------------------------------------------------------

The behavioural lane's clk180 group came out half a word early, because
``clk2g`` toggled on the same ``clk4g180`` edge that shifts that group's
register, and the launch won the race. The stand-in divider delays ``clk2g``
by an RC. The transistor divider and demultiplexer carry their own timing,
checked by ``benches/demux_timing.sp``.

2.3 Supply node renamed on the slice's instance line
----------------------------------------------------

In the whole-lane deck the termination drew no current, because ngspice
rewrote the node ``vdd`` as ``{vdd}`` on the instance line of ``rx_slice``,
which carries over a hundred nodes, and a parameter of that name exists. The
same deck with 80 nodes or fewer is read correctly. The lane deck names its
supply node ``vdd_slice``.

2.4 Lane set-up runs too slow with the DACs in them
---------------------------------------------------

The frontend block run of the lane took 6.4 minutes at tt with six DACs
beside the slicers. The DACs only hold the references at ``cm`` at code zero,
so that run ties the references to ``cm`` directly (1.5 minutes). A maximum
time step of 2 ps instead of 1 ps halves it again and moves the slicer-input
samples by under 0.3 mV (4 ps moved them by up to 2.6 mV).

2.5 Aperture sweep off the clock grid
-------------------------------------

The lane's aperture run first placed its input steps 300 ps after the first
clock edge plus whole periods, which is not on the 125 ps grid, so every step
fell mid-period and no decision flipped. The steps are now placed a whole
number of periods after the first edge.

2.6 Aperture sweep too narrow for the transistor clock buffer
-------------------------------------------------------------

With the transistor clock buffer the input steps, swept from 36 ps before to
11 ps after each source clock edge, never crossed the aperture, which lies
11 ps (buffer) plus 3.5 ps (slicer) after the source edge at tt. The sweep now
runs from 24 ps before to 47 ps after.

3 Slicer and DAC
================

3.1 Output latch held its state
-------------------------------

With the SR latch driven straight from the StrongARM's integrating nodes,
every 2 mV decision went the same way, because the latch's gate load changed
with the state it held. Inverters now sit between the two.

3.2 Residual memory from the output pull-ups
--------------------------------------------

With the q and qb pull-ups still loading the StrongARM's outputs, about
-1 mV of memory remained (-1.6 mV at ss_hot, enough to stop that corner's
bench). The pull-ups are now driven through a second inverter. The memory
fell to about 0.01 mV at a cost of about 2.5 ps of resolution time.

3.3 Larger slicer input devices
-------------------------------

Input devices of 8 fins with a 12-fin tail resolved faster (24 ps at
ss_cold) but nearly doubled the kickback and raised the threshold gain to
1.036, and one decision at ss_cold, +200 mV and a 0.37 V input common mode
took 149 ps. The slicer went back to 4-fin inputs and an 8-fin tail.

3.4 DAC ladder broken by the drivers' on-resistance
---------------------------------------------------

The first DAC showed 0.87 LSB of DNL at the MSB step and -1.9 mV at code
zero, because the drivers' on-resistance (about 1.3 kohm) sat in every 2R
leg but not in the termination. The drivers were enlarged (Ron about
0.65 kohm), each leg is 2R less Ron, and the terminations go through an
always-on dummy driver (DNL 0.009 LSB at tt, 0.086 LSB at ss_hot).

3.5 DAC code sweep too slow as a DC sweep
-----------------------------------------

A ``.dc`` sweep of the code fell back to gmin stepping at every point and
took 5 to 9.5 minutes a corner, since ASAP7 inverters fail plain Newton after
an input flip. The bench solves one operating point per code instead (1 to
1.5 minutes a corner). At ff_cold the settling transient aborted under
trapezoidal integration at the code edge, and runs with Gear.

3.6 Threshold range short of the outer levels
---------------------------------------------

Code +127 gave 425.3 mV at ss_hot, while the first lane's outer levels at
ss_cold plus the front end's 75 mV offset call for about 470 mV. The
ladder's output is loaded by the trim ladder, the sense resistors and the
common-mode resistors, which took about a third of its swing. The ladder
went from 60 to 50 kohm, with leg drivers of 12 and 15 fins to keep their
share of the leg, the trim ladder from 282 to 265 kohm to keep its 3 mV
step, the sense resistors from 1 to 2 Mohm and the common-mode resistors
from 216 to 309 kohm. Code +127 now gives 479.5 mV at ss_hot and 504.9 mV
at tt (3.78 to 4.17 mV a step over corners), the full-scale step settles
in 23.8 ns at ss_hot, and the DNL at ss_hot fell from 0.086 to 0.071 LSB.
The common-mode loop now moves its drive about eight times as far as cm is
from vdd/2, so it holds within 2.5 mV for cm within 20 mV of vdd/2, against
40 mV before. The gain stage's cm sits 2 to 10 mV from vdd/2 at the four
corners.

3.7 Code bits in both polarities
--------------------------------

The logic drives every threshold and trim bit in both polarities, and each
R-2R leg driver takes its gate straight from the pin of the polarity that
its leg needs. The refp ladder's drivers take ``thr_b`` and ``trim_b``, and
``thr7`` and ``trim5`` for the sign bits, and the refn ladder's take ``thr``
and ``trim``, and ``thr_b7`` and ``trim_b5``. The 14 code inverters, 28
transistors, are gone, so a DAC holds 60 transistors instead of 88 and the
slice's six DACs hold 360 instead of 528. The slice holds 1647 transistors
instead of 1815, of which the DACs are 22% instead of 29%, and the lane
1693 instead of 1861. Each complement pin carries the wire load that the
inverter's output carried. Table 27 gives the DAC's code pins in port
order, ahead of ``refp refn vdd vss``.

.. list-table:: Table 27. Code pins of slicer_dac
   :header-rows: 1

   * - Pins
     - Function
   * - ``thr7`` to ``thr0``
     - Threshold code, two's complement
   * - ``thr_b7`` to ``thr_b0``
     - Complement of each threshold bit
   * - ``trim5`` to ``trim0``
     - Trim code, two's complement
   * - ``trim_b5`` to ``trim_b0``
     - Complement of each trim bit

The slice carries ``trim_b35`` to ``trim_b0`` after ``trim35`` to
``trim0``, and ``thr_b47`` to ``thr_b0`` after ``thr47`` to ``thr0``, with
``trim_b[6s+5:6s]`` and ``thr_b[8s+7:8s]`` for slicer s, as for the true
bits. Its instance line grows by 84 nodes, all named after pins, so no node
is named like a parameter (section 2.3).

The leg drivers stay. Without them each 2R leg would hold a logic cell's
output resistance on the logic's supply in place of a kit driver matched to
the leg on ``vdd_dac``, and section 3.4 shows that an unmatched resistance
in the legs costs up to 0.87 LSB of DNL. They also keep the logic's supply
noise off the references.

The DAC bench drives each complement from a source of its own through the
same 1 kohm as its bit, at the opposite level and with the opposite edge.
The block runs' settling run does the same, the DAC map run and the
mismatch benches drive each complement from an ideal source at the opposite
level, as they do the bits, and the lane ties each bit and its complement
to the bench's ``hi`` and ``lo`` nodes from the trained codes.

3.8 False DAC operating point at ff_cold
----------------------------------------

The first DAC bench at ff_cold without the code inverters met its five rows,
but printed a DNL of 5735 LSB, an output common mode of 13.2 V and a supply
current of 685 A (``signoff sim`` of the DAC bench, commit 9b112af). One
operating point of the 320, at threshold code 35, had refn at -28 V. The
sparse solver accepted that point after dynamic gmin stepping, and the same
deck solved alone gave it again, so it does not depend on the code before.
KLU finds the true point (refn at 281 mV). The whole deck at ff_cold took
31 s of CPU under KLU and 55 s under KLU with a hundred gmin steps, so the
bench runs under KLU alone. The bench also checks every point. A reference
beyond the rails or a supply current outside 0 to 1 mA leaves all its
static figures out, so that their rows fail, and the same deck under the
sparse solver printed none of them (commit 547fb6a). The mismatch benches already solve the
DAC's points under KLU (section 8.1). The block runs' DAC map keeps the
sparse solver, since a false point there breaks the check codes'
superposition and stops the run, and the map run alone gave the DAC
bench's end codes within 0.01 mV and a superposition error of at most
0.0015 mV at the four corners.

3.9 Runs without the code inverters
-----------------------------------

Table 28 gives the DAC bench's rows and its supply current at every corner
(``signoff sim signoff/cowlrx.toml slicer_dac --corner C``, commit 547fb6a,
schematic), with the same bench at commit 31dd115 in parentheses where a
figure moved. The runs at 31dd115 give every row of the CI run of commit
98ff580 to the digits of the README. Both ladders, the leg drivers and the
decoupling are unchanged, so every static figure is the same to 0.01 mV,
and the settling is 10 ps shorter at every corner. The current falls by the
code inverters' leakage, 0.18 uA at ss_hot and at most 0.02 uA elsewhere.

.. list-table:: Table 28. DAC bench rows at commit 547fb6a, commit 31dd115 in parentheses
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Threshold at codes +127 and -128 (mV)
     - beyond +-470
     - 599.21, -603.90
     - 569.05, -573.65
     - 569.27, -573.70
     - 629.20, -634.04
   * - Trim at codes +31 and -32 (mV)
     - beyond +-50
     - 93.08, -96.05
     - 88.15, -91.34
     - 88.47, -91.23
     - 97.89, -100.78
   * - Settling to half a step (ns)
     - at most 30
     - 22.40 (22.41)
     - 27.97 (27.98)
     - 27.95 (27.96)
     - 17.21 (17.22)
   * - Threshold DNL (LSB)
     - none
     - 0.0063
     - 0.073
     - 0.020
     - 0.049
   * - Supply current, largest over the codes (uA)
     - none
     - 29.60 (29.62)
     - 27.53 (27.71)
     - 24.15 (24.15)
     - 36.13 (36.14)

Table 29 gives the mismatch bench's rows at every corner (``signoff sim
signoff/cowlrx.toml slicer_mismatch --corner C``, commit
547fb6a, schematic) against the CI run of commit 98ff580. Each seed's
slicer draws the same threshold-voltage shifts as before. Its DAC continues
the same sequence over 60 devices instead of 88, so every leg driver now
takes a draw 28 places earlier than before. The offsets are unchanged, and
the ranges move by about 0.1 mV or less at the slow corners. At tt the trim
top fell by 0.4 mV to 78.46 mV and the other ranges moved by under 0.1 mV.
At ff_cold both
threshold ends lie 4.0 mV nearer zero, on the seeds of lowest gain (seed 3
at +127 and seed 14 at -128), and keep 109 and 133 mV over the row. The same
bench at commit 31dd115 at ff_cold gave 583.36 and -607.24 mV, the CI run's
figures. Between the two runs the references of the end searches differ by
at most about 10 uV, yet 12 of the 64 end figures moved, each by 2, 4 or
6 mV, an even multiple of the search's last 2 mV step, and every one toward
zero. The cause was not found in this step. Section 8.11 took a drift at
an outer threshold at ff_cold with doubled wire loads for a memory of the
last decision. Section 3.10 found it to be the references settling under
the slicer's kickback, and the mismatch bench drives its end searches
through the same kind of network, so the same drift may be behind these
moves. That was not run.

.. list-table:: Table 29. Mismatch bench, worst of 16 seeds, CI run of commit 98ff580 and commit 547fb6a
   :header-rows: 1

   * - Corner
     - Threshold at the slicer input at +127 and -128 (mV)
     - Trim at the slicer input at +31 and -32 (mV)
     - Offset after trim (mV)
   * - tt
     - 535.7, -559.4 and 535.62, -559.41
     - 78.9, -85.1 and 78.46, -85.08
     - 3.20 and 3.19
   * - ss_hot
     - 493.6, -515.8 and 493.73, -515.81
     - 71.3, -77.6 and 71.35, -77.63
     - 2.14 and 2.14
   * - ss_cold
     - 511.4, -529.0 and 511.39, -529.03
     - 69.9, -76.3 and 69.94, -76.30
     - 3.10 and 3.09
   * - ff_cold
     - 583.4, -607.2 and 579.36, -603.25
     - 86.0, -92.0 and 86.03, -91.96
     - 3.31 and 3.31

The offset before trim, a stretch row, is 58.75 mV at ss_hot and 59.25 mV
at the other corners, as in the CI run.

The model bench at ss_hot (``signoff sim signoff/cowlrx.toml model
--corner ss_hot``, commit 547fb6a, model) trained within 3.752 us, with an
eye width of 0.352 UI, 0.263 UI through 10 dB and 0.343 UI and 76.6 mV with
the front end at a gain of 0.95, each the CI run's figure. Its DAC map gave
569.05 and -573.65 mV at the end codes with a superposition error of
0.0015 mV, and the threshold map a gain of 0.9718, an offset of -0.37 mV
and a fit residual of 2.46 mV. The bench exited non-zero only for the
crosstalk eye width, which it does not print yet (``xtalk_eye_width`` on the
pending list). The slicer bench at tt (commit 547fb6a) drives its references
through the DAC's network as written out in section 8.5, not through
``slicer_dac``, and its resolution rows are those of the CI run (30.92 ps at
threshold 0). The front-end bench at tt hangs the references from its own
divider on that network, and its rows are those of the CI run too (8.77 dB
of boost, 13.82 dB of return loss).

The lane at tt (``signoff sim signoff/cowlrx.toml lane --corner tt``,
commit 547fb6a, lane) took the slice's instance line of 84 more nodes
without a renamed node. The logic trained the codes -51, -1 and +51 on each
phase with every trim at 0, as in the CI run, and the lane gave no error in
127 symbols, a smallest eye of 138.9 mV, a model error of 5.06% and
0.2125 pJ/bit, each the CI run's figure. The DACs drew 103.4 uW (3.23
fJ/bit) against the datasheet's 104 uW (3.2 fJ/bit) from the CI run. The
DAC bench puts the fall at about 0.1 uW at tt (0.02 uA a DAC), which the
datasheet's digits do not resolve.

Table 30 gives the CPU time of each run, user plus system from
``/usr/bin/time -v`` of ``signoff sim`` pinned to one core, against the CI
run of Table 22. The runs shared their cores with other simulations on
the machine, which took about half of each core, and that inflates a run's
CPU time. The slicer bench, whose circuits did not change, took 343.7 s against
121 to 133 s in CI. Only the DAC bench was run before and after the change
under that load, and there it fell from 69.6 to 137.0 s a corner to 32.1 to
46.0 s. The first runs without the inverters took 22.1 to 44.2 s a corner
under the sparse solver (commit 9b112af), so KLU's cost lies within the
spread that the load gives.

.. list-table:: Table 30. CPU time a run on shared cores (s)
   :header-rows: 1

   * - Bench
     - Corner
     - CI, Table 22
     - Commit 31dd115
     - Commit 547fb6a
   * - slicer_dac
     - tt
     - 69 to 101 a corner
     - 137.0
     - 35.8
   * - slicer_dac
     - ss_hot
     -
     - 116.1
     - 32.1
   * - slicer_dac
     - ss_cold
     -
     - 69.6
     - 37.0
   * - slicer_dac
     - ff_cold
     -
     - 82.7
     - 46.0
   * - slicer_mismatch
     - ss_hot
     - 334 to 388 a corner
     - not run
     - 714.6
   * - slicer_mismatch
     - tt
     -
     - not run
     - 789.5
   * - slicer_mismatch
     - ss_cold
     -
     - not run
     - 763.0
   * - slicer_mismatch
     - ff_cold
     -
     - 718.5
     - 643.7
   * - model
     - ss_hot
     - 215 to 232 a corner
     - not run
     - 342.7
   * - slicer
     - tt
     - 121 to 133 a corner
     - not run
     - 343.7
   * - frontend
     - tt, with its three crossings
     - 24 to 32 a run
     - not run
     - 178.7
   * - lane
     - tt
     - 703 to 785 a corner
     - not run
     - 874.3

The first mismatch run at tt stopped at its 20-minute limit of wall time
after 661.6 s of CPU, on a core shared with other simulations and with
``make check``. The second took 13.5 minutes and gives the figures above.

3.10 Thresholds from settled references
---------------------------------------

The slicer bench drives the references through the DAC's output network of
section 8.5, whose resistors and capacitors give a time constant of 2.2 ns
(common mode at ff_cold) to 4.4 ns (difference at ss_hot). Every run of the
bench started the references at their operating point, but once the slicer
clocks, its kickback holds them elsewhere. Over the corners they settle
1.0 to 2.2 mV higher in common mode, and at +-300 mV 0.45 to 1.0 mV further
out in difference, the most at ff_cold. An outer threshold moves by the
difference plus twice the common mode, so the +-300 mV thresholds drifted
out by a few millivolts during their own ramps, and the resolution runs
read their decisions before that drift had ended.
The thresholds were placed toward zero, and the 2 mV test saw less than
2 mV on one side of each pair of decisions. Section 8.11 gives the failure
that this drift caused with doubled wires.

Each working point now starts with a settling run, in which the input holds
20 mV below the threshold for 12 ns at a 2 ps step limit. The references at
12 ns are carried on to the end of their exponential from their move over
the last 4 ns and the network's time constant, which the deck reads from
its own resistor and capacitors. Every later run of the working point
starts the references there, since the sources sit at the settled values
at the operating point and step back 10 ps later. A start at the settled
values themselves left the common mode 0.15 mV low after the first clock
cycle at ss_cold and +300 mV, because the operating point's precharge holds
a different charge on the reference gates than the clocked slicer does. The
start is therefore the settled value less the settling run's own distance
from it after one cycle, carried back to time zero.

A 5 ps step limit stopped the settling run with "Timestep too small" at
node ck1 at ff_cold with doubled wires. The 2 ps limit gave the settled
references of a 25 ns hold at 0.5 ps within 0.004 mV at ss_cold and
-300 mV, for 25.3 s of CPU against 65.7 s. The 12 ns run, carried on to
its end, gave the settled references of a 20 ns run within 0.005 mV at
ss_cold and 0.0004 mV at ff_cold with doubled wires, and the 20 ns run
itself falls about that much short of its end (commits 90f65f4 and
5bf4ab5).

With the references settled from the start, the resolution run reads edges
5 to 8 of a 1.07 ns run in place of edges 37 to 40 of 5.07 ns. At ss_cold
the two readings agree within 0.01 ps at every working point, in one run
of the deck of commit 90f65f4 that read both. The fine ramps run 3.6 ns in place of 4.4 ns, the
falling one from 1.1 mV above the coarse threshold, on the same 0.2 mV grid
as before, so that the thresholds keep the ramps' 0.1 mV resolution.

Table 42 gives the bench's thresholds (``signoff sim signoff/cowlrx.toml
slicer --corner C``, commit d0b3a12, schematic) against the same ramps
after a 25 ns hold of their start at the 0.5 ps step, with the references
starting at their operating point (ngspice on the bench's deck with that
hold in place of the settled start).

.. list-table:: Table 42. Thresholds from settled references against a 25 ns hold (mV)
   :header-rows: 1

   * - Corner
     - Working point
     - Bench, rising and falling
     - After the hold, rising and falling
     - Threshold, bench and after the hold
   * - tt
     - 0
     - -0.029, -0.006
     - -0.029, -0.005
     - -0.018, -0.017
   * -
     - +200
     - 203.970, 203.994
     - 203.971, 203.995
     - 203.982, 203.983
   * -
     - -200
     - -204.030, -204.006
     - -204.029, -204.005
     - -204.018, -204.017
   * -
     - +300
     - 306.370, 306.394
     - 306.371, 306.395
     - 306.382, 306.383
   * -
     - -300
     - -306.430, -306.406
     - -306.429, -306.405
     - -306.418, -306.417
   * - ss_hot
     - 0
     - 0.012, 0.028
     - 0.012, 0.028
     - 0.020, 0.020
   * -
     - +200
     - 203.612, 203.628
     - 203.613, 203.629
     - 203.620, 203.621
   * -
     - -200
     - -203.588, -203.572
     - -203.587, -203.571
     - -203.580, -203.579
   * -
     - +300
     - 306.012, 306.028
     - 306.013, 306.029
     - 306.020, 306.021
   * -
     - -300
     - -305.988, -305.972
     - -305.987, -305.971
     - -305.980, -305.979
   * - ss_cold
     - 0
     - -0.016, 0.005
     - -0.013, 0.007
     - -0.005, -0.003
   * -
     - +200
     - 203.784, 203.806
     - 203.787, 203.807
     - 203.795, 203.797
   * -
     - -200
     - -203.815, -203.795
     - -203.813, -203.793
     - -203.805, -203.803
   * -
     - +300
     - 305.785, 305.605
     - 305.787, 305.607
     - 305.695, 305.697
   * -
     - -300
     - -305.615, -305.795
     - -305.613, -305.593
     - -305.705, -305.603
   * - ff_cold
     - 0
     - -0.058, -0.029
     - -0.057, -0.028
     - -0.044, -0.043
   * -
     - +200
     - 204.542, 204.570
     - 204.543, 204.571
     - 204.556, 204.557
   * -
     - -200
     - -204.458, -204.430
     - -204.457, -204.429
     - -204.444, -204.443
   * -
     - +300
     - 306.942, 306.970
     - 306.943, 306.971
     - 306.956, 306.957
   * -
     - -300
     - -307.058, -307.030
     - -307.057, -307.029
     - -307.044, -307.043
   * - ff_cold, doubled wires
     - 0
     - -0.058, -0.030
     - -0.057, -0.029
     - -0.044, -0.043
   * -
     - +200
     - 204.342, 204.370
     - 204.343, 204.371
     - 204.356, 204.357
   * -
     - -200
     - -204.258, -204.230
     - -204.257, -204.229
     - -204.244, -204.243
   * -
     - +300
     - 306.742, 306.770
     - 306.743, 306.771
     - 306.756, 306.757
   * -
     - -300
     - -306.858, -306.830
     - -306.857, -306.829
     - -306.844, -306.843

The two agree at every working point to within the ramps' 0.2 mV step,
and the threshold, their mean, within 0.1 mV but at -300 mV at ss_cold.
There the falling ramp from the settled start flips one step further out
than after the hold, and the thresholds lie 0.10 mV apart.

Table 43 gives the slicer rows before and after, each cell in that order,
with the thresholds at +-300 mV and the map's figures of the block runs
below. Every resolution figure at +-200 and +-300 mV falls, by 0.65 to
1.80 ps, because the 2 mV test now sees 2 mV on both sides, and that is the
truer measurement. At 0 mV the figures move by 0.02 ps or less. With
doubled wires at ff_cold the five rows now have figures (commit d0b3a12,
``-D wire_load=wire_load_2x -D variant=-wires2x``), where the old deck
found no falling threshold at -300 mV on commit 98ff580 (section 8.11). The clock-to-q delay,
aperture, supply current, kickback and input capacitance at 0 mV are those
of the old deck to every printed digit, and the threshold gain between
+-300 mV rises from 1.012 to 1.017 over the corners to 1.019 to 1.023.

.. list-table:: Table 43. Slicer rows and threshold-map figures, commit 0509839 and after
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold, doubled wires
   * - slicer_resolution_thr0 (ps)
     - 30.91, 30.90
     - 39.52, 39.51
     - 37.32, 37.30
     - 24.89, 24.88
     - no figure, 28.13
   * - slicer_resolution_p200 (ps)
     - 30.53, 29.88
     - 39.28, 38.45
     - 35.11, 34.28
     - 24.41, 23.95
     - no figure, 27.20
   * - slicer_resolution_m200 (ps)
     - 30.72, 29.88
     - 39.31, 38.52
     - 35.06, 34.28
     - 24.50, 23.94
     - no figure, 27.21
   * - slicer_resolution_p300 (ps)
     - 29.80, 28.86
     - 38.76, 37.53
     - 33.82, 32.37
     - 23.57, 22.95
     - no figure, 26.12
   * - slicer_resolution_m300 (ps)
     - 30.01, 28.85
     - 38.78, 37.45
     - 34.17, 32.37
     - 23.65, 22.92
     - no figure, 26.17
   * - Threshold at +300 and -300 mV (mV)
     - 304.48, -304.42; 306.38, -306.42
     - 304.12, -304.18; 306.02, -305.98
     - 303.80, -303.70; 305.69, -305.70
     - 304.96, -304.94; 306.96, -307.04
     - no figure; 306.76, -306.84
   * - threshold_gain (model block run)
     - 1.0240, 1.0252
     -
     - 0.9914, 0.9910
     -
     -
   * - threshold_offset_mv (model block run)
     - -0.47, 0.16
     -
     - -0.79, 0.16
     -
     -
   * - threshold_fit_residual_mv (model block run)
     - 1.52, 0.83
     -
     - 2.74, 1.37
     -
     -

The bench's CPU time, user plus system from ``/usr/bin/time -v`` of
``signoff sim`` on a core of its own, was 314.1 s at ss_cold before and
295.7 s after (commits 0509839 and d0b3a12). The old deck run by ngspice
alone on a core of its own took 300.2, 355.1 and 365.3 s at tt, ss_hot and
ff_cold, against 272.1, 312.2 and 310.9 s for the new one, and 266.0 s at
ff_cold with doubled wires, so the four corners fell from 1335 to 1191 s.
The machine's load moved the figures by up to 14% between runs of the same
deck (259.3 s at ss_cold for commit 1ec9f3c). The five settling runs add
about 60 s a corner, and the shorter resolution runs and fine ramps take
out about 100 s.

The threshold map of the block runs read its first segment, code -112 on
slicer 0, 1.0 ns after the start, and at tt it gave -550.00 mV where the
same run with the input held 25 ns before the first segment gave
-546.21 mV. The other segments agreed within 0.002 mV but for code +64,
which lay one ramp step (1.52 mV) apart with its reference 0.08 mV apart at
its decision. The segments now run from codes +32 and -32 out to +112 and
-112, and the input holds the first segment's start for 5 ns while every
reference settles. Each segment then gives the 25 ns hold's threshold
within 0.06 mV at tt and ss_cold, or one step apart where the references
differ by 0.08 mV at the decision: code +64 at tt, as before, and code -112
at ss_cold, whose reference has seen decisions of 1 for 20 ns before its
ramp where the hold gave decisions of 0. A hold of 3 ns left code +32 one
step off at ss_cold. Table 43 gives the map's figures from runs of
``cowlrx.blocks`` on the operating point, DAC maps and aperture of each
corner (commits 0509839 and 1ec9f3c, schematic). The 5 ns add 27% to the
map run's 18.7 ns. The run took 80.4 s of CPU at tt against 67.8 s for the
old one just after it on the same core, and 110.5 s against 87.1 s at
ss_cold (67.8 to 72.0 s at tt in four runs of the old map, 80.4 and
101.3 s in two of the new, as the machine's load moved). The map therefore
costs about a fifth to a quarter more than before.

The lane with mismatch (section 11) finds each slicer's offset and gain by
its own coarse and fine ramps through ``threshold_ramps``, and those still
start without the settling hold, so their first segments may read a few mV
toward zero as the map's did. It runs outside CI, and the runs of commit
2422ee2 at tt and ss_cold were made that way.

4 Clocking
==========

4.1 clk4g180 early against clk4g0
---------------------------------

The retimed clk4g180 ran 4.6 ps early against clk4g0 plus 62.5 ps at tt,
because the toggle node carried extra load from the retiming flip-flop's
master while it switched. The retiming input now comes from clk4g0 through
a small inverter, with dummy gate loads on the matching nodes (offset
62.58 to 62.60 ps over corners).

4.2 Demultiplexer timing bench too slow
---------------------------------------

A bench that searched each margin in seven steps with three demultiplexers a
group took 6.4 minutes for one 4 ns run at tt, about 45 minutes a corner. It
now runs once a corner with one demultiplexer a group and clock-load
stand-ins, places the data at the limits of the requirement and reads the
margins from edge times (about 2 minutes a corner).

4.3 Demultiplexer on 2 GHz phases
---------------------------------

Each demultiplexer takes its slicer's output on four 2 GHz phases, 125 ps
apart, in four dynamic flip-flops, and four more flip-flops retime the four
symbols onto the rising edge of clk2g0, at which clk2g falls. Every
flip-flop is a transmission gate, an inverter, a second transmission gate
and a second inverter, clocked by one phase and its opposite as the
complement. The cell has 68 transistors and no local clock inverters. The
divider has 170 (114 before) and the slice 1331 (1815 before), or 1163 once
the DACs lose their code inverters.

The divider divides the buffered clk0 by four in a Johnson counter of two
flip-flops, a and b, on the falling edge of clk0b. Each of the four phases
of the clk0 group is two inverters from a slave's storage node. A clocked
inverter from each master gives the slave's node of the other polarity at
the same instant as the slave's own, so that a phase and its opposite take
matched paths. Two flip-flops on the falling edge of clk180b, r and s,
take clk2g180 and clk2g270 through small inverters and give the clk180
group's phases half a clk0b period later. clk2g is two inverters from a's
slave, in the polarity of clk2g180, and clk1g toggles on its rising edge
as before. Reset holds
a_sb, b_sb, r_sb and s_sb high, so clk2g0, clk2g90, clk2g45 and clk2g135
sit high, the other phases, clk2g and clk1g low, and the first edges after
release come in a fixed order. Table 31 gives the phases of each group.

.. list-table:: Table 31. Demultiplexer clocks
   :header-rows: 1

   * - Demux port
     - clk0 group (Xdmx0 to Xdmx2)
     - clk180 group (Xdmx3 to Xdmx5)
     - Symbol
   * - c0, c1, c2, c3
     - clk2g0, clk2g90, clk2g180, clk2g270
     - clk2g45, clk2g135, clk2g225, clk2g315
     - k = 0, 1, 2, 3
   * - cr, crb
     - clk2g0, clk2g180
     - clk2g0, clk2g180
     - retiming

A capture's input gate closes midway between its phase's rise and its
opposite's fall. Symbol k of the clk180 group is taken 62.5 ps after symbol
k of the clk0 group, and all eight are launched together on q[3:0] at the
next rising edge of clk2g0, so bit ``d[4s+k]`` keeps its meaning. The last
capture, symbol 3 of the clk180 group, comes 62.5 ps before that edge.
Symbol 0 of the clk0 group is captured on that very edge, so two minimum
inverters lengthen its path into its retiming stage. clk2g0 and clk2g180
carry the retiming stages of all six demuxes (60 clocked gate fins against
12 on every other phase), and their drivers are sized to match.

4.4 Demultiplexer figures
-------------------------

Table 32 gives the demux bench at every corner (``signoff sim
signoff/cowlrx.toml demux_timing --corner C``, schematic), from commit
5f1cd2f at tt, ss_cold and ff with 105 C, and from commit 8369f02 at
ss_hot and ff_cold. The two differ only in how the divider's nodes start in
reset and in two of its dummy loads.
The bench simulates all six demuxes on the divider and checks the first of
each group. Its setup and hold margins are the locked rows, the retiming
figures run from the clk2g0 edge to the retiming stage's input, and the
dynamic-node figure is the worst distance from the nearer rail of every
storage node at the end of its float, read 2 ps before the gate that ends
the float opens.

.. list-table:: Table 32. Demux bench at every corner, order errors 0 at each
   :header-rows: 1

   * - Corner
     - Setup (ps)
     - Hold (ps)
     - Retiming hold (ps)
     - Retiming setup (ps)
     - Dynamic nodes (mV)
     - q launch (ps)
     - clk2g45 after clk2g0 (ps)
   * - tt
     - 32.8
     - 52.5
     - 13.5
     - 59.1
     - 9.8
     - 7.1
     - 57.7
   * - ss_hot
     - 39.0
     - 45.3
     - 17.2
     - 58.1
     - 28.2
     - 9.2
     - 56.6
   * - ss_cold
     - 35.7
     - 49.7
     - 15.8
     - 57.8
     - 3.1
     - 7.9
     - 57.8
   * - ff_cold
     - 28.5
     - 57.3
     - 11.0
     - 60.1
     - 10.4
     - 5.5
     - 58.4
   * - ff, 105 C
     - 30.4
     - 54.6
     - 11.6
     - 60.7
     - 42.7
     - 6.2
     - 57.4

The leakage case, ff with 105 C (``--corner ff_cold --at temp=105``),
leaves the worst storage node 42.7 mV from its rail. The slicer's data sit
at the requirement's limits in that run, so the figure holds both the
leakage and the settling of a node that was still moving when its gate
closed. At tt the six demuxes draw 0.021 mW in the bench and the divider
0.059 mW. The bench took 128 to 187 CPU seconds a corner (tt and ff_cold).

4.5 First cuts of the 2 GHz demultiplexer
-----------------------------------------

The first cut used true-single-phase-clock flip-flops on the same phases.
At tt the captures' outputs fell from 0.70 to 0.48 V on every falling edge
of clk2g0, whose edge took about 30 ps under the retiming stages' load: the
output stage still conducted while its precharged node rose. The retiming
stages' precharged nodes fell to 0.56 V. Stages clocked by a phase and its
opposite have no such window, so the cell moved to them.

The second cut used clocked-inverter flip-flops. At ff_cold no operating
point was found, since the output of every closed stage and the nodes
inside its stacks have no DC path and the leakage at -40 C is too small.
With every node started at ground the run converged, but the bench took
over 10 minutes at ff_cold against 2.5 at tt. At ff with 105 C a master
node was caught at 0.285 V when the slicer's data settled at the
requirement's limit (dynamic-node figure 188 mV, 280 mV with low-VT
devices, which do not help), and the path from the
symbol-0 capture into its retiming stage kept 2.9 to 7.8 ps. Transmission
gates in front of inverters leave two floating nodes a flip-flop instead of
six, the stage outputs are driven, and ff_cold converges unaided in 168 s.
The two inverters on the symbol-0 path date from this cut.

The transmission-gate cell found its operating point in the demux bench at
tt, ss_hot and ff_cold, but not at ss_cold, and the lane at tt stopped at
its operating point after gmin and source stepping failed (commit 3d3f296),
since the storage node behind every closed gate still has no DC path. Those
sixteen nodes a demux now start at ground by an ``.ic`` in the cell, which
the operating point holds and the transient releases, and the clock cycles
in reset set them before release. The bench then ran at ss_cold in 158 s.

The clock mismatch bench, seventeen dividers beside their buffers, found no
operating point at ss_cold either (commit 3427c38), with singular nodes in
the divider's dummy load devices and masters. Two of its three dummy pairs
were dropped, which did not cure it, and the outputs of the four clocked
inverters now start at ground as well. The bench then gave a worst skew of
0.848 ps over its 16 seeds at ss_cold (commit 8369f02, 169 CPU seconds).

Phases on clk2g0 and clk2g180 come 4 to 6 ps late against the other six
(clk2g45 follows clk2g0 by 56.6 to 58.4 ps rather than 62.5), because of
their five-fold load. The spread is inside the margins of Table 32 and
was left.

4.6 Lane with the 2 GHz demultiplexer
-------------------------------------

The lane at tt (``signoff sim signoff/cowlrx.toml lane --corner tt``,
commit 5f1cd2f, schematic) carried 127 symbols without error, with a
smallest eye of 138.9 mV, model agreement of 5.05% and the received stream
8 symbols behind the sent one. Table 33 compares its energy with the
former demultiplexer's run of section 15.

.. list-table:: Table 33. Divider and demultiplexer energy in the lane at tt
   :header-rows: 1

   * - Block group
     - Before (mW)
     - Before (fJ/bit)
     - Now (mW)
     - Now (fJ/bit)
   * - Divider
     - 0.048
     - 1.5
     - 0.057
     - 1.78
   * - Demultiplexers, six
     - 0.105
     - 3.3
     - 0.0155
     - 0.48
   * - Total
     - 6.803
     - 212.6
     - 6.714
     - 209.8

The lane's transient took 579 s on one core and the whole bench 813 CPU
seconds, on a machine shared with other runs, against 505 to 560 s and
about 700 s recorded for the former demultiplexer. The smaller slice did
not shorten this run, and no run of the former design was made beside it
on the same machine.

The lane at ss_hot (commit 4941610) also carried 127 symbols without error,
with a smallest eye of 152.1 mV, model agreement of 1.83%, 0.1816 pJ/bit in
all and 0.46 fJ/bit in the demultiplexers. Its transient took 526 s and the
whole bench 833 CPU seconds.


5 Lane
======

5.1 Order of the swap
---------------------

The lane was first closed on the behavioural stand-ins. The eight transistor
blocks were then designed against their own block benches and entered the
lane together rather than one at a time. The first whole transistor lane at
tt carried 127 symbols without error, so there is no record of a swap that
broke it. A lane that mixes stand-ins and transistor blocks is not built.

6 Block runs of the model
=========================

The figures of this section come from ``python -m cowlrx.lane --corner C``
runs, which make the block runs of ``cowlrx/blocks.py`` before the lane deck.

6.1 DAC map sweep too slow with the front end in the deck
---------------------------------------------------------

The first map solved one operating point for each of the 320 threshold and
trim codes with the CTLE and gain stage in the deck, so that the DAC's cm
input was the gain stage's own node. It had done 142 codes after three
minutes at tt, because every solve falls back to gmin stepping after an
inverter flip. The DAC's cm input is a gate, so the map now runs on the DAC
alone with a source at the gain stage's operating point, and solves code
zero, each bit alone and eight check codes. The maps are built from the bit
weights, and the check codes bound the superposition error (0.0005 mV at
tt). The run takes 12 seconds.

6.2 Thresholds pulled toward zero by kickback
---------------------------------------------

With each reference fed from its operating point through the DAC's DC output
resistance alone (38.7 kohm a side at tt), every slicer at codes -112 to
+112 decided as if its threshold were near zero, since the slicer's kickback
charge had nowhere to go but that resistor. An .ac run of the DAC showed a
pole near 50 MHz, from about 81 fF on each output, and the same run with
20 fF or with 100 ohm gave thresholds within 2 mV of each other. The map run
now reads the DAC's impedance at DC and at 4 GHz, and places the capacitance
that follows from them on each reference.

6.3 Settling run stopped at the code edge
-----------------------------------------

The DAC settling run stopped with "Timestep too small" on the code
inverters, first with ideal sources on the code inputs and again, at tt in
the sign-off run, with 1 kohm sources and a 10 ps time step under Gear. The
same deck ran with a 5 ps step. At ff_cold the run then stopped at the code
edge itself, which took 20 ps, and ran with 100 ps edges. The run now uses
Gear, a 5 ps step and 100 ps code edges, which add 0.1 ns to a settling time
of 20 to 25 ns.

6.4 Threshold-map run stalled at ff_cold
----------------------------------------

The map run's input ramps jumped between segments in 1 or 2 ps, at first on
a clock edge. At ff_cold the run stopped at the first clock edge, and with
the jumps moved a quarter period off the edges it stopped at the edge after
the first jump. With both clocks high at the operating point, so that every
decision follows a precharge of the run's own, and with 16 ps jumps, the
run completes, as it also did with Gear or a 1 ps time step.

6.5 Lane deck slower than planned
---------------------------------

The whole-lane deck took 12.6 minutes of one core at tt and the lane bench
16.5 minutes in all, against the plan's 11 minutes for the bench. The block
runs take 3.7 minutes of that at tt in the same run, which shared the
machine with other simulations, so the deck itself is the longer part. The lane remains the longest sign-off job and is listed first in the
configuration.

6.6 Model short of the front end's memory
-----------------------------------------

The first model fitted a linear pulse over 14 UI behind the static cubic of
the settled transfer. It left 5.6 mV rms of its own block run unexplained at
tt and 8.7 mV at ss_cold, and its eyes on the lane's symbols were 14 to 26 %
off the transistors'. The block run sampled at the lane's instants came
within 3 mV of the lane, so the shortfall lay in the model. Its error
followed the sampled symbol and the one before it, and was largest on an
inner level reached from the adjacent level. A common cursor for offsets of
12 to 29 UI, fitted as one unknown, came out at 0.7 to 1.1 mV at every
corner, 3.6 to 7 times its standard error, so the 14 UI span had cut off a
real tail.

The pulse is now fitted over 30 UI with the first UI held at zero. Two
third-order kernels cover 125 to 375 ps after each edge, one on the cube of
the symbol and one on its square times the symbol before. Each phase has 38
unknowns against 127 equations. The worst-case eye follows the pair term by
dynamic programming along the symbols, so it stays exact for the model.
Table 6 gives the figures of the lane runs of section 6.5, evaluated again
with each model at the lane's own sampling instants.

.. list-table:: Table 6. Model against the lane, first model and present one
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Model error (%)
     - 14.2, 3.6
     - 26.0, 10.2
     - 15.4, 5.7
   * - Eye-centre error (mV)
     - 4.4, 2.7
     - 7.6, 6.4
     - 6.9, 5.0
   * - Timing centre, model and transistors (ps)
     - 163 and 166, 165 and 166
     - 168 and 170, 169 and 170
     - 173 and 177, 177 and 177
   * - Peak-distortion eye width (UI)
     - 0.36, 0.31
     - 0.28, 0.21
     - 0.24, 0.20

The leave-one-out residual of the block run fell from 6.4 to 4.5 mV at tt
and from 10.0 to 7.8 mV at ss_cold. The block run and the lane share one
PRBS7 pattern, so no other pattern has checked the kernels. The tail closes
the peak-distortion eye below the 0.25 UI row at both slow corners, and the
settled transfer points lie 8 to 17 mV beyond the model's 30 UI sums, so the
tail reaches further still.

7 Training logic
================

The figures of this section come from ``pytest -m logic tests/test_logic.py``
and ``python -m cowlrx.logic_sim lint``.

7.1 First cut did not elaborate in Icarus
-----------------------------------------

The first cut indexed packed two-dimensional arrays with two loop variables
and assigned enumerated states through the conditional operator, which
Icarus 13 does not elaborate. The trim search now updates a code with a
trial-bit mask, the checker builds its expected code in one flat 48-bit
vector, and state changes use if and else. Verilator's lint flagged the
unrolled PRBS7 recurrence inside an always_comb, which moved into a function.

7.2 Scenario paths lost by the cocotb runner
--------------------------------------------

cocotb 2.1's runner replaces PYTHONPATH with the calling process's sys.path
and lets the environment override its extra_env, so the scenario and result
paths reach the bench as plusargs. A runner that did not build must be given
hdl_toplevel_lang.

7.3 Trim search leaves a negative residue
-----------------------------------------

The successive approximation keeps the largest trim code whose threshold
lies below zero, so each slicer's residual offset lies between about one
trim step below zero and zero (-1.2 to -1.8 mV mean, 3.3 mV worst, in the
mismatch bench's runs). A final rounding step would roughly halve the worst
case. It is not built, because the trimmed offset meets its row.

7.4 One evaluate datapath for the six slicers
---------------------------------------------

``thr_adapt`` held six copies of the arithmetic that follows a measurement
(next code, widest error-free run, centre and end-code checks), and was
more than half the logic. Each slicer now keeps its code, run edges, run
start and flags, and the measurement still runs on all six at once. One
datapath serves the slicers in turn, one a clk1g cycle, in an evaluate pass
after each measurement window and in a check pass and an apply pass at the
end of each search. The codes stay in place on their DACs, and the rest of
the search state turns through position 0, one place a served cycle. The
search registers take no reset, because each is set at the start of its
step before it is read, and the widest coarse run is held as its first and
last code in the run edges, which the fine pass needs anyway.

Table 34 gives the cells of each cut. The Yosys columns are
``yosys -p "read_slang --top TOP <rtl>; synth -top TOP; stat"`` with
``TMPDIR=/tmp``, in generic gates and flops. The mapped column is the same
synthesis flattened and mapped by ``dfflibmap`` and ``abc -D 1000`` onto the
flow's RVT and LVT slow-corner libraries with its ``DONT_USE_CELLS``. The
flow column is ``NUM_CORES=1 flow/run.sh synth`` on a copy of the tree
(``synth_stat.txt``), which includes the 84 bits of ``thr_b`` and
``trim_b``.

.. list-table:: Table 34. Cells of the training logic
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Commit
     - thr_adapt, Yosys
     - rx_logic, Yosys
     - thr_adapt, mapped
     - rx_logic, flow
   * - 31dd115, six datapaths
     - 3418
     - 6155
     - 3175
     - 7364
   * - 828f7db, shared datapath
     - 2360
     - 5155
     - 2363
     - 6060
   * - f484d60, search registers without reset
     - 2155
     - 4989
     - 2162
     - 5810
   * - 23d4fbc, widest run held as edges
     - 2067
     - 4861
     - 2000
     - 5435

The flow's cell area went from 987.7 to 759.3 um2. ``thr_adapt`` keeps 272
flops against 365, and the rest of the saving is combinational. The plan
expected about 2,300 fewer cells. The flow sees 1929 fewer, because the
enables and synchronous resets of the flops that stay, about two gates a
flop once mapped, were part of the 590 cells a slicer and are not shared.

The evaluate pass adds five cycles to every measurement slot, and the check
and apply passes, twelve cycles in place of one check cycle, add eleven to
each search. Table 35 gives each step of the nominal synthetic case, ``pytest -m logic tests/test_logic.py`` at
commit 23d4fbc. The time-outs are derived in ``rx_logic`` (section 19.3).

.. list-table:: Table 35. Training steps in clk1g cycles
   :header-rows: 1
   :widths: 22 18 18 14 14 14

   * - Step
     - Length, before
     - Length, now
     - Time-out
     - Budget
     - Time-out, before
   * - Offset
     - 355
     - 355
     - 461
     - 1000
     - 461
   * - Centring
     - 886
     - 977
     - 1093
     - 1200
     - 992
   * - Lock
     - 33
     - 33
     - 528
     - 1000
     - 528
   * - Threshold scans, longest
     - 2477
     - 2729
     - 2845
     - 6500
     - 2583
   * - Total
     - 3752
     - 4095
     - 4927
     - 9700
     - 4564

The logic bench (``COWLRX_WORKERS=1 taskset -c 7 make logic-bench``, model
of the tt block runs, commit f8c9ff8) gave 0 failures in 10 cases and no
unknown output bit after reset. It took 336.6 s of user and 2.8 s of system
time, and 10.5 minutes on a core shared with other work. Table 36 gives its
trainings against the same bench on commit 31dd115, run the same way in a
copy of that commit. Each training is 333 to 434 ns longer. The fixed part
is 91 cycles of centring and 22 of the scans' check and apply passes, and
the rest is five cycles for each coarse and fine code (9, 13 and 12 fine
codes before, 11, 14 and 12 now, as the noise samples moved). Every failing
case failed at the same step, code and slicer as before, the stall cases
at 459, 1090 and 2842 cycles into their steps. The run of commit f484d60
gave the same code traces in all ten cases, and a rerun at commit 11d80d5,
after the bench module took its restart option, gave the same figures in
251.1 s of user and 2.0 s of system time, 4.2 minutes on a quiet core.
With the planted fault
``tests/faults/gray_msb_swapped.patch`` applied (unchanged, it still
applies) the bench reported 3 failures and missed ``logic_failures``.

.. list-table:: Table 36. Logic bench trainings (us)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - 31dd115
     - f8c9ff8
     - Limit
   * - Nominal
     - 3.487
     - 3.921
     - 20
   * - Front-end offset +75 mV
     - 3.699
     - 4.095
     - 20
   * - Front-end offset -75 mV
     - 3.646
     - 3.979
     - 20

7.5 Indexed serving saved a sixth of thr_adapt
----------------------------------------------

A first cut, not committed, read the served slicer's state through a
multiplexer indexed by the pass counter and wrote it back through a write
enable a slicer. It gave 2902 Yosys cells against 3418. The six-way
multiplexers and write enables over some 40 state bits a slicer cost
almost as much as the adders and comparators they replaced. The state other
than the codes now turns through position 0, so the datapath reads a fixed
place and every register bit only chooses between holding and shifting,
which gave 2360 cells (commit 828f7db).

7.6 Icarus warned on constant selects in the datapath
-----------------------------------------------------

Icarus 13 prints a "sorry: constant selects in always_* processes" note for
each fixed element or part select of a packed array read inside an
``always_comb``, such as the served state at position 0 and its coarse
bits. The selects are continuous assignments now, and Icarus elaborates
``rx_logic`` without a message.

7.7 Thresholds one code apart from before under noise
-----------------------------------------------------

With the shared datapath three thresholds of the nominal case moved by one
code (-56, 58, -58 to -57, 57, -57) and the -75 mV case's fine pass walked
two codes further, while every failing case failed at the same step, code
and slicer. The longer steps put other noise samples into the measurement
windows, since the bench draws noise at every clk2g step. With the noise
set to 0 mV the nominal, both offset, stuck, x^7 + x^3 + 1 and upper-map
cases end at the same codes as before the change, with 1 mV they differ
by a code at most, and the last two commits give the same code trace in all
ten synthetic cases (``tests/test_logic.py`` scenarios run by
``python -m cowlrx.logic_sim run``).

7.8 Restart in the middle of a pass
-----------------------------------

A restart through CONTROL can clear ``thr_adapt`` in the middle of a pass
and leave the search states turned part way. A turn counter that finished
the turn in IDLE was tried and withdrawn: each pass writes a slicer's new
state as it is served, and six turns put it in the slicer's own position,
so the first pass of the next training realigns every state, and no state
is read before its step has written it. The logic bench's cocotb module
now takes an optional restart time, and ``tests/test_logic.py`` restarts
the noise-free nominal case one, three and five turns into the first scan
pass. With commit 23d4fbc's RTL each retraining ends at the codes and cycle
count of the uninterrupted one, as did every restart from 1408 to 1432 ns
tried on that RTL and four tried with the counter.

7.9 RC calibration step
-----------------------

``boost_cal`` runs the calibration of 1.18 as the first step of training.
The step is numbered 6 in STATUS, so that 1 to 5 keep their meaning in
every report and row written before it, and it runs ahead of step 1. Its
fields need 9 bits for each count, 10 for the sum, 3 for each code and 4 for
the offset, 38 in all, so they take two addresses, BOOST (0x0F) with the
codes, offset and sum, and RC_COUNTS (0x10) with the two counts. The
channel-loss offset is 4 bits signed, -8 to +7, as 3 bits (-4 to +3) could
not move a code from one end of the table to the other. The run time-out
follows from the sum's upper bound: a run that passes 280 counts already
puts the sum above 280, so it ends there, 283 cycles after its release with
the synchronizer's two, and the step's longest length is
2 x (32 + 283) + 1 = 631 cycles against its 1000-cycle budget. The
suggestion of 1.18, about 160 counts, would have failed a high sum as a
time-out, not as code 2.

In the cocotb bench at commit ebfd483 (``tests/test_logic.py``, logic only)
the flips of Table 52 give counts 100 and 99 at tt (code 3), 76 and 76 with
fast passives (code 6) and 126 and 126 with slow ones (code 1), and the
split pair 104.3 and 95.9 ns gives 104 and 95, the nominal sum. The step
takes 271 cycles at tt and the nominal training 4366 in place of 4095.

The logic bench has thirteen calibration cases besides its ten trainings,
each run with the calibration alone but the nominal, whose full training
must apply the code that the calibration alone finds. Its run at tt
(``signoff sim signoff/cowlrx.toml logic --corner tt``, commit 6f696c2)
was made with two stand-ins in the working tree, the CTLE's code pins tied
at 3 in the block decks and the flips of Table 52 at tt in place of the
corner's own calibration cell run, and passed 23 cases of 23 with every
expected code and failure. It took 231.5 s of CPU (user and system,
``/usr/bin/time -v`` on two cores beside a flow run) against 229.2 s for
commit c6ec750 with the same block decks. The calibration cases alone take
16.8 s, run by themselves, which the block runs' spread between the two
runs hides.

The flow bench (``signoff sim signoff/cowlrx.toml flow --corner tt``, two
threads) routed the logic of commit 0ad7747 with 0 violations, 6390 cells
and 855.3 um2, against 6138 cells and 817.7 um2 for commit c6ec750 in the
same session, so the step adds 252 cells and 4.6% of the area. Table 56
gives the worst slacks of the routed layout.

.. list-table:: Table 56. Routed logic with the RC calibration step
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Commit c6ec750
     - Commit 0ad7747
   * - Setup slack, slow and fast (ps)
     - 74.1, 196.0
     - 77.7, 196.3
   * - Hold slack, slow and fast (ps)
     - 30.3, 15.1
     - 36.4, 16.6
   * - Cells, area (um2)
     - 6138, 817.7
     - 6390, 855.3
   * - CPU time, user and system (s)
     - 2092
     - 1960

7.10 Icarus refused the count table as a parameter array
--------------------------------------------------------

The first cut held Table 53 as a packed array localparam and the counts as
a packed 2 x 9 bit register. Verilator and Yosys took it, but the reset
test's Icarus stopped on the parameter array ("packed array parameters are
not supported yet"), warned on constant selects of the counts in
``always_comb`` and refused an enum assigned from a conditional without a
cast (``python -m cowlrx.logic_reset`` on the working tree before commit
8b0ad2d). The boundaries are now seven scalar localparams in one compare
chain, the counts two registers, and the state is set in each branch.

7.11 Boost check a cycle early in the bench
-------------------------------------------

The bench checks that ``boost`` stays at 3 while STATUS shows the RC step.
Its first form compared STATUS with the port in the same cycle and failed
every passing calibration but the typical one: the code is set one cycle
before the sequencer leaves the step, and STATUS shows the step one cycle
after the sequencer, so the port moves two cycles before STATUS does
(fast-passive case, working tree). The bench now pairs each STATUS read
with the code read two cycles earlier.

7.12 Reset test's second reset fell in the RC step
--------------------------------------------------

The reset test drops ``rst_n`` a second time 40 cycles after the first
release, which used to fall during offset calibration. With the RC step
first it fell in the step's first run, with ``cal`` low, so the test that
leaves ``cal`` ungated would no longer see it high in reset. The test now
stops counting after the 40 cycles, waits for ``cal`` with a comparator
model that flips 100.3 ns after each release, and drops ``rst_n`` three
cycles later, so the second reset again falls during offset calibration.

7.13 Offset scenarios without flips
-----------------------------------

The slicer mismatch bench builds scenarios for ``offset_cal`` alone, which
has no calibration cell, and three of its tests failed once the flips were
a required scenario key (``make check`` on the working tree). The flips are
required for ``rx_logic`` runs only and checked whenever present.

8 Slicer mismatch bench
=======================

The figures of sections 8.1 to 8.4 come from ``python -m cowlrx.mismatch
--corner C`` at the four corners, and those of the later sections from the
runs they name.

8.1 False DAC operating point
-----------------------------

With the default sparse solver, seed 0's DAC gave -36 mV at trim code 4
instead of +12 mV, with the trim bit 5 inverter at 50 mV and its input at 0.
KLU with 100 gmin steps finds the true point, at 0.19 s a solve against
0.45 s. The bench checks each bit's weight against the binary ratio.

8.2 Run stalled at the first clock edge at ff_cold
--------------------------------------------------

With three slicers on a buffer phase the run stopped with "Timestep too
small" just after each group's first edge. At the operating point the
slicers were in precharge with their precharge devices at zero VDS. Gear,
KLU, rshunt and separate 50 ohm sources did not cure it. Starting both
clocks high does, so every evaluation follows a precharge of the run's own.
The output latch sat midway at the operating point, so an .ic starts it at
the first decision.

8.3 DACs in the transient
-------------------------

Sixteen DACs took three quarters of the transient time (61 s a simulated
nanosecond against 14 s). Each is replaced in the transient by its seed's
own operating point behind its measured output network, which gave the same
thresholds as the real DAC within 0.25 mV on four seeds at tt and ss_cold.

8.4 Threshold gain spread
-------------------------

Mismatch spreads the per-seed threshold gain from 0.59 to 1.36, against 1.02
nominal, so a trim map from the DAC alone would be up to 40% wrong. The trim
map uses each seed's gain, measured at trim code 16.

8.5 Benches at the slice's impedances
-------------------------------------

The slicer and mismatch benches drove the slicer inputs through 800 ohm and
the slicer bench drove its references through 2 kohm, where the block runs
give 130 to 289 ohm and 9.3 to 10.5 fF a side for the gain stage at 4 GHz
and 31 to 42 kohm for the DAC. Both benches now measure the gain stage's
output network at their own corner, each side as a resistance and a
capacitance to ground, and drive the slicer inputs through it. The slicer
bench drives its references through the DAC's ladder network, written out
with rscale and cscale (43.14 kohm, 65.24 fF to ground and 8.00 fF across at
tt for the DAC of section 8.8). The clock mismatch bench gives each copy's
six slicers one pair of inputs behind the same network, as in the slice.

With the former DAC every slicer and ``offset_trimmed`` row stayed met at
every corner (``signoff sim`` of both benches at the four corners, commits
2947aa7 and 5e281cf). Input kickback fell to about a third, the resolution
times at 200 and 300 mV rose by up to 1.2 ps (39.2 ps at ss_hot against the
50 ps row), and the 300 mV thresholds moved 3 to 6 mV towards zero.

Behind the DAC's network the kickback's average moves the references by
about 3 mV at -300 mV at ff_cold, and the network takes about 2.5 ns to
settle. That drift stopped the first version at ff_cold, where the fine
rising ramp of 3.3 ns ended before the threshold. The rising ramp then ran
4.4 ns, and resolution was read at edges 37 to 40 of a 5.07 ns run. The same
drift exists in the slice. Section 3.10 starts every ramp from settled
references instead, with 3.6 ns ramps and resolution read at edges 5 to 8.

The clock mismatch bench kept 800 ohm on each slicer input until commit
3c2d6b2. Its worst skew over the 16 seeds moves by under 0.002 ps with the
gain stage's network (0.728, 0.805, 0.846 and 0.657 ps at tt, ss_hot,
ss_cold and ff_cold, against 0.728, 0.805, 0.847 and 0.658 ps in the CI run
of commit 0fea527), because the slicers' clock load hardly depends on their
inputs. The bench took 57 to 61 s of CPU a corner (commit 4f7ed4e).

8.6 Why the threshold gain spreads
----------------------------------

Mismatch spread the threshold gain at code 0 from 0.70 to 1.34 at ss_cold
(mismatch bench, commit 5e281cf). Over the 16 seeds, ln(gain) followed
8.6/V times the reference pair's overdrive less the input pair's, with a
correlation of 0.995. At code 0 all four devices on the shared source run
in weak to moderate inversion (gm/Id of 14 to 32 /V), so the gain, a ratio
of transconductances, follows the overdrive difference exponentially. Two
terms set that difference with equal weight. The DAC's common-mode loop put
its output -21 to +28 mV from the gain stage's 328 mV under its own
mismatch, and the two pairs' threshold voltages differ with 13 mV sigma.

At the end codes only one device of each pair conducts, at 100 to 180 mV of
overdrive, and the ratio is 0.95 to 1.10, so the gain at code 0 does not
carry to the ends. For the seeds of lowest and highest gain at ss_cold, the
thresholds searched at the end codes were -420.3 and +402.9 mV, and -580.9
and +535.1 mV, against -367.7 and +310.5 mV, and -655.4 and +634.7 mV
extrapolated, so the ranges are now searched at the end codes (section
8.7).

The DAC's loop is taken out in section 8.8, and its output common mode no
longer differs from seed to seed. The gain at code 0 then spreads from 0.81
to 1.20 over the four corners, widest at ss_cold, against 0.70 to 1.34
before (mismatch bench, commit 4f7ed4e). With each seed's own gain stage
it spreads from 0.81 to 1.32 (section 8.12).

8.7 Ranges at the slicer input by direct search
-----------------------------------------------

After the trimmed search, the mismatch bench searches each seed's threshold
at the slicer input at threshold codes +127 and -128 with the trim at the
seed's calibrated code, and at trim codes +31 and -32 with the threshold at
code 0. The threshold ends are taken with the calibrated trim, because the
logic scans the thresholds after offset calibration. The trim figures are
the threshold's move from the seed's untrimmed threshold, since the trim has
to cancel the offset that the untrimmed search finds. The rows take the
worst seed of each figure.

Each end is one slicer copy whose references are the DAC's operating point
at those codes, behind the DAC's measured output network. A range end needs
no history of either sign, so its two searches alternate without the
disturbances of the offset searches, at 2n + 1 cycles for n steps instead
of 4n + 1. Table 23 gives the searches.

.. list-table:: Table 23. Searches at the range ends
   :header-rows: 1

   * - Ends
     - Start
     - Steps
     - Reach (mV)
     - Start's miss over the corners (mV)
   * - Threshold codes +127 and -128
     - trimmed threshold plus the DAC's change, widened by twice the
       references' common mode over the inputs'
     - 6, from 64 mV to 2 mV
     - 126
     - -78 to +64
   * - Trim codes +31 and -32
     - offset plus the gain at code 0 times the DAC's change
     - 4, from 16 mV to 2 mV
     - 30
     - -6 to +6

A search whose decisions all fall one way, a decision that is missing or not
resolved, or a level that disagrees with the decisions fails the run. One
run of all 64 copies took 190 to 310 s (commits 314e028 and 3c2d6b2), so
the threshold and trim ends run as two runs of 32 copies. Table 24 gives the
bench's CPU time a corner before and after, from ``/usr/bin/time`` of
``signoff sim`` on one core (commits 9ec4f3f and 4f7ed4e), and the end
searches' own time from their logs.

.. list-table:: Table 24. Mismatch bench CPU time a corner
   :header-rows: 1

   * - Corner
     - Before (s)
     - After (s)
     - End searches in the after run (s)
   * - tt, side by side
     - 331
     - 440
     - 105
   * - ss_hot
     - 260
     - 445
     - 130
   * - ss_cold
     - 261
     - 432
     - 110
   * - ff_cold
     - 163
     - 552
     - 196

The two tt runs ran at the same time on two cores, and there the bench
took 109 s more, 105 s of it in the end searches. The other pairs ran at
different times, and the same decks of the untrimmed search took from 130
to 257 s with the machine's load, so their totals differ by more than the
end searches. The end searches take 105 to 196 s a corner, about a quarter
to a third of the bench, or about 9 CPU minutes over CI's four corners.

8.8 Threshold range at the slicer input
---------------------------------------

With the trim calibrated, each threshold end lies at about the DAC's change
plus twice the amount by which the references' common mode exceeds the
inputs', plus the four devices' threshold-voltage sum (20 mV sigma), plus a
centre shift of up to about 40 mV from the trim's coupling to the end codes.
The DAC's loop added its own offset to the first term, which an end code
doubles, and its sense and correction resistors took 14% of the DAC's range.
As built, the worst seed reached 421.6 mV at ss_hot and -391.2 mV at ss_cold
against 470 mV. The ladder pairs already sit at vdd/2 whatever the code, and
the gain stage's cm lies within 10 mV of vdd/2 at every corner (-4.2 mV at
tt and ss_cold, +2.4 mV at ss_hot, -9.5 mV at ff_cold), so the loop's offset
was larger than the error it corrected. Table 25 gives the attempts, each
from ``signoff sim`` of the mismatch bench.

.. list-table:: Table 25. Attempts at the input-referred ranges, worst seed (mV)
   :header-rows: 1

   * - Attempt
     - Corner
     - Threshold top
     - Threshold bottom
     - Trim top
     - Trim bottom
   * - 0. As built, loop onto cm (DAC of commit 9ec4f3f)
     - ss_hot
     - 421.6
     - -397.4
     - 72.9
     - -71.1
   * -
     - ss_cold
     - 425.2
     - -391.2
     - 63.3
     - -61.3
   * -
     - ff_cold
     - 477.1
     - -447.8
     - 78.4
     - -75.0
   * -
     - tt
     - 453.3
     - -419.3
     - 75.7
     - -74.1
   * - 1. Loop replaced by 1 Mohm from each output to cm, trim ladders at
       300 kohm
     - ss_hot
     - 467.8
     - -489.9
     - 72.7
     - -77.0
   * - 2. No connection to cm, trim ladders at 314.4 kohm, kept
       (commit 4f7ed4e)
     - tt
     - 535.7
     - -559.4
     - 78.9
     - -85.1
   * -
     - ss_hot
     - 493.6
     - -515.8
     - 71.3
     - -77.6
   * -
     - ss_cold
     - 511.4
     - -529.0
     - 69.9
     - -76.3
   * -
     - ff_cold
     - 583.4
     - -607.2
     - 86.0
     - -92.0

Attempt 0 missed 470 mV at both slow corners and at ff_cold. Its seed of
lowest gain, seed 14, had its DAC's output common mode 18.7 mV below the
gain stage's at ss_hot. Attempt 1 took the loop's offset out, and every
seed's common mode then lay 2.4 mV below the inputs' at ss_hot, but the ties
still took 4% of the range, and one seed reached 467.8 mV. Its
threshold-voltage sum was -55.8 mV and its centre shift -30 mV. Attempt 2
removes the ties, and the DAC's change at code +127 grows from 542 to
569 mV at ss_hot. The worst seed keeps 23.6 mV over 470 mV at ss_hot, and
the trim keeps 19.9 mV over 50 mV at ss_cold.

The kept DAC has no loop, and ``cm`` is not connected inside it. That
departs from the plan's row for the DAC, whose output common mode was to be
taken from the gain stage. Its threshold LSB grows from 3.98 to 4.72 mV at
tt, its current falls from 35.2 to 29.6 uA, and its settling rises from 23.8
to 28.0 ns at ss_hot (slicer_dac bench, CI run of commit 0fea527 and commit
4f7ed4e). The slicer is unchanged, so its energy is too (32.09 uW at tt),
and the six DACs draw up to 33.7 uA (23.6 uW) less at tt. The untrimmed
offset, a stretch row, is 58.75 to 59.25 mV over the corners against 59.75
to 60.25 mV before, and the trimmed offset is at most 3.31 mV.

8.9 Runs of commit 4f7ed4e
--------------------------

Table 26 gives every row of the slicer, DAC and mismatch benches at commit
4f7ed4e against the CI run of commit 0fea527. Each run is ``signoff sim
signoff/cowlrx.toml BENCH --corner C`` on one core, three at a time, and
the lane ran alone with three workers. A corner took 181 to 285 s of CPU in
the slicer bench, 31 to 68 s in the DAC bench, 431 to 552 s in the mismatch
bench and 57 to 61 s in the clock mismatch bench, and the lane at tt took
411 s (384 s of wall time).

.. list-table:: Table 26. Rows at commit 4f7ed4e against the CI run of commit 0fea527, worst corner
   :header-rows: 1

   * - Row
     - Limit
     - Commit 0fea527
     - Commit 4f7ed4e
   * - slicer_resolution_thr0 (ps)
     - at most 50
     - 39.66 (ss_hot)
     - 39.52 (ss_hot)
   * - slicer_resolution_p200 (ps)
     - at most 50
     - 38.63 (ss_hot)
     - 39.28 (ss_hot)
   * - slicer_resolution_m200 (ps)
     - at most 50
     - 38.44 (ss_hot)
     - 39.31 (ss_hot)
   * - slicer_resolution_p300 (ps)
     - at most 50
     - 37.50 (ss_hot)
     - 38.76 (ss_hot)
   * - slicer_resolution_m300 (ps)
     - at most 50
     - 37.55 (ss_hot)
     - 38.78 (ss_hot)
   * - threshold_range_top (mV)
     - at least 470
     - 479.4 (ss_hot)
     - 569.0 (ss_hot)
   * - threshold_range_bottom (mV)
     - at most -470
     - -483.3 (ss_hot)
     - -573.6 (ss_hot)
   * - trim_range_top (mV)
     - at least 50
     - 88.17 (ss_hot)
     - 88.15 (ss_hot)
   * - trim_range_bottom (mV)
     - at most -50
     - -91.25 (ss_cold)
     - -91.23 (ss_cold)
   * - dac_settling (ns)
     - at most 30
     - 23.80 (ss_hot)
     - 27.98 (ss_hot)
   * - offset_trimmed (mV)
     - at most 8
     - 4.12 (ss_cold)
     - 3.31 (ff_cold)
   * - offset_untrimmed (mV), stretch
     - none
     - 60.25 (ss_hot)
     - 59.25 (tt)
   * - threshold_range_input_top (mV)
     - at least 470
     - not held
     - 493.6 (ss_hot)
   * - threshold_range_input_bottom (mV)
     - at most -470
     - not held
     - -515.8 (ss_hot)
   * - trim_range_input_top (mV)
     - at least 50
     - not held
     - 69.93 (ss_cold)
   * - trim_range_input_bottom (mV)
     - at most -50
     - not held
     - -76.29 (ss_cold)
   * - clock_skew_mismatch (ps)
     - at most 1
     - 0.847 (ss_cold)
     - 0.846 (ss_cold)

Over the corners the slicer bench gives 0.33 to 0.48 mV of differential and
3.0 to 4.0 mV of common-mode input kickback and 0.007 to 0.027 mV of
reference kickback, against 0.80 to 1.35 mV, 7.5 to 14.2 mV and 0.030 to
0.099 mV in the CI run, through the networks of section 8.5. Its input
capacitance (0.39 to 0.59 fF) and power (25.2 to 40.1 uW) are unchanged.

The lane at tt (``signoff sim signoff/cowlrx.toml lane --corner tt``, commit
4f7ed4e) trained in 3.70 us with threshold codes of -48, -1 and +47 on the
first phase, and gave 0 errors in 127 symbols, a 168.8 mV smallest eye, a
0.94% model error and 0.2123 pJ/bit, against 3.75 us, codes of -56, -1 and
+56, 0 errors, 168.8 mV, 0.91% and 0.2128 pJ/bit in the CI run.

Two checks beyond those rows ran at commit f55fb40, whose circuits are those
of 4f7ed4e. The model bench at ss_hot and ss_cold finished the nominal and
both 75 mV offset trainings within 3.75 us, and the 10 dB eye width, a
stretch row, fell from 0.253 to 0.252 UI at ss_hot with the larger threshold
LSB in the budget. The lane at ss_cold gave 0 errors in 127 symbols, a
193.0 mV smallest eye, a 1.09% model error and a 4.41 mV eye centre error,
against 193.0 mV, 1.10% and 4.42 mV in the CI run.

8.10 The DAC's common mode in the slice and the block runs
----------------------------------------------------------

With the loop of section 8.8 gone, the DAC's ``cm`` pin drove nothing, so
the pin was taken off ``slicer_dac`` and its six instances in
``rx_slice.sp`` (commit f451d8b). The block runs of the lane, model and
logic benches had driven each slicer's references from an ideal source at
the gain stage's common mode behind the DAC's network, and the front-end and
gain-stage decks hung the references from ``cm``. The block runs now read
the DAC's own output common mode at code zero in their DAC-map run
(``dac_cm_v``, 332.4 mV at ss_cold against the gain stage's 328.3 mV), and
the two decks hang the references from a divider at vdd/2 on the new DAC's
network (43.1 kohm, 65 fF to ground and 8 fF across).

The first model bench at ss_cold with the new common mode stopped with
"threshold lies outside its ramp" on the map's code -112 (``signoff sim``
of the model bench, commit 8ef6801). At that code only one device of each
slicer pair conducts, and the threshold moves out by twice the 4.1 mV by
which the references' common mode exceeds the inputs', on top of the
large-signal gain's own departure from the DAC value. The map's ramps of
36 mV are now centred on the DAC value moved out by that amount (commit
98ff580), and the model bench at ss_cold trained within 3.70 us with an
eye width of 0.338 UI and a map fit residual of 2.84 mV.

8.11 Slicer at -300 mV with doubled wire loads at ff_cold
---------------------------------------------------------

In ``make wires2x`` on commit 98ff580 the slicer bench at ff_cold stopped
with "falling threshold of thr_m300 not found", so its five resolution rows
gave no figure at 2x there. The coarse threshold was -301.1 mV and the fine
rising one -303.5 mV. On the fine falling ramp q stayed high from -296.5 to
-304.7 mV of input while the references moved by 0.8 mV. Fine ramps of
4.5 mV either side of the coarse threshold and 5.6 ns long (commit 294e0de)
still found no falling edge with doubled wires, and were taken out again.

The slicer held no memory of its last decision. Every ramp started the
references at their operating point, and under the slicer's kickback they
settle with a time constant of 2.2 to 2.7 ns at ff_cold, 2.2 mV higher in
common mode and 1.0 mV further out in difference at -300 mV with doubled
wires, which moves the threshold out by about 5 mV. The threshold moved
down during each ramp, the same way as the falling ramp's input, which
therefore met it later than the rising ramp did, and with doubled wires not
within its span. From settled references (section 3.10) the
threshold at -300 mV is -306.84 mV at ff_cold with doubled wires, with the
rising and falling thresholds 0.03 mV apart, and the five resolution
rows have figures there (Table 43), so ``wires2x-slicer-m300`` can leave the
pending list.

8.12 The gain stage's common mode in the range searches
--------------------------------------------------------

With the DAC's loop taken out (section 8.8), the references sit at vdd/2 and
the slicer inputs at the gain stage's common mode. That common mode spreads
over mismatch seeds, and an end code feels it twice, but the range searches
drove every seed's slicer inputs from the nominal gain stage. The mismatch
bench now mismatches each seed's gain stage with the same 10 mV sigma on
every transistor, drawn from the seed's generator after its slicer and DAC,
so these keep their draws. One run of the 16 gain stages at their operating
point gives each seed's output common mode and its output network at 4 GHz,
and every search of that seed drives its slicer inputs from that common mode
behind that network, as the DACs stand in for themselves (section 8.3). The
offset searches and the calibration take it too, because one die trims and
scans with one gain stage. Over the 16 seeds the common mode lies 8.6 to
8.9 mV below and 5.2 to 5.8 mV above the nominal gain stage's, with a sigma
of 4.2 to 4.3 mV, at every corner.

Table 44 gives the rows before and after, each at its worst seed, from
``signoff sim signoff/cowlrx.toml slicer_mismatch --corner C`` on the
schematic, commit 0509839 before and commit e364c3b after. The threshold top
is set by seed 3 at every corner and the bottom by seed 14, whose common
modes lie 2.0 to 2.3 mV below and 0.6 to 0.8 mV above the nominal, so the
top moves out by 2.6 to 9.2 mV and the bottom in by at most 1.8 mV. Seed 9,
whose common mode lies lowest, gains 14 to 24 mV at each end. No row is
missed, so the DAC is unchanged, and the tightest range keeps 28.2 mV over
470 mV at ss_hot. Seed 3's top less its own common-mode term is about
494 mV there, which a common mode 12 mV above the nominal (2.8 sigma) would
bring to the row. The bench's 16 fixed seeds hold no such die.

.. list-table:: Table 44. Mismatch bench rows before and after, worst seed in parentheses
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - offset_trimmed (mV)
     - at most 8
     - 3.19 (15), 2.75 (15)
     - 2.14 (6), 3.29 (9)
     - 3.09 (13), 3.75 (9)
     - 3.31 (6), 3.35 (11)
   * - offset_untrimmed (mV), stretch
     - none
     - 59.25 (6), 60.00 (6)
     - 58.75 (6), 59.75 (6)
     - 59.25 (6), 60.75 (6)
     - 59.25 (6), 60.25 (6)
   * - threshold_range_input_top (mV)
     - at least 470
     - 535.6 (3), 540.1 (3)
     - 493.7 (3), 498.2 (3)
     - 511.4 (3), 514.0 (3)
     - 579.4 (3), 588.6 (3)
   * - threshold_range_input_bottom (mV)
     - at most -470
     - -559.4 (14), -558.0 (14)
     - -515.8 (14), -514.0 (14)
     - -529.0 (14), -527.4 (14)
     - -603.2 (14), -604.2 (14)
   * - trim_range_input_top (mV)
     - at least 50
     - 78.46 (3), 79.91 (3)
     - 71.35 (3), 71.83 (3)
     - 69.94 (13), 69.94 (13)
     - 86.03 (3), 87.00 (3)
   * - trim_range_input_bottom (mV)
     - at most -50
     - -85.08 (3), -85.08 (13)
     - -77.63 (3), -78.13 (3)
     - -76.30 (13), -76.30 (13)
     - -91.96 (13), -91.96 (13)
   * - Common mode, lowest and highest seed against nominal (mV), after
     - none
     - -8.8 (9), +5.4 (5)
     - -8.9 (9), +5.6 (5)
     - -8.6 (9), +5.8 (5)
     - -8.6 (9), +5.2 (5)

The threshold gain at code 0 spreads further, since the input pair's
overdrive now moves with each seed's common mode (section 8.6). Its largest
value rises from 1.156 to 1.229 at tt, 1.110 to 1.175 at ss_hot, 1.208 to
1.318 at ss_cold and 1.198 to 1.277 at ff_cold, all on seed 9, and its
smallest moves by at most 0.005. Each seed's trim map takes its own gain, so
the calibration holds, and up to four seeds a corner settle one trim code
apart from before.

The gain stages' run takes 3 s. The trimmed search started within 0.75 mV
of the threshold that it found at every corner in the runs before, and a
trim end within 6 mV, so the trimmed search now takes 4 steps from 2 mV
(17 cycles instead of 29) and the trim ends 3 steps from 8 mV (7 cycles
instead of 9). Each ends on the same last step as before, and its last
levels are those of the wider search, so it finds the same threshold
wherever its start lies within 3.5 mV (trimmed) or 12 mV (trim end) of it. A
start that misses by more fails the run. Against the same bench without
these cuts (commit 294e017) at ss_cold and ff_cold every row was unchanged.
Of the seeds' figures only two moved, each by one last step: seed 15's
trimmed offset at ss_cold (-3.10 to -3.35 mV) and seed 9's trim top at
ff_cold (128.8 to 130.8 mV). In each, one decision at a level that both
searches tested came out the other way, since the level lay within the
small drift that the different earlier tests leave on the references
(section 8.5). A rerun of the same commit gives every figure to the last
digit.

The threshold gain was also searched in a run of its own, from each seed's
offset with 7 steps (commit d4dd1a5), which saves 8 of the 37 cycles of its
16 copies. Each copy then shared its clock buffer with different copies,
and at ss_cold four seeds' thresholds moved by a step, one trim code
with them, and the trim-range rows by 1.0 mV, so that change was taken out.

Table 45 gives the bench's CPU time a corner, user and system from
``/usr/bin/time -v`` of ``signoff sim`` with ``COWLRX_WORKERS=2``, two runs
at a time on two cores of this session's machine beside other work, and the
time of each search from its deck's and log's times.

.. list-table:: Table 45. Mismatch bench CPU time a corner, before and after (s)
   :header-rows: 1

   * - Corner
     - Bench
     - Untrimmed
     - Trimmed
     - Threshold ends
     - Trim ends
   * - tt
     - 761, 778
     - 331, 405
     - 99, 63
     - 95, 134
     - 191, 60
   * - ss_hot
     - 718, 684
     - 310, 343
     - 113, 64
     - 146, 156
     - 108, 65
   * - ss_cold
     - 709, 662
     - 332, 319
     - 112, 69
     - 118, 109
     - 104, 120
   * - ff_cold
     - 595, 608
     - 255, 299
     - 105, 72
     - 117, 116
     - 83, 84

The trimmed run falls by 33 to 49 s at every corner. The other runs move
both ways with the machine's load. The same untrimmed deck at ff_cold took
262 s in the run of commit 294e017 and 299 s in that of commit e364c3b, and
the untrimmed decks of tt, run alone one after the other on one core, took
350.8 s before and 360.2 s after (the second shared its core with another
run for its last 1.5 minutes), against 331 and 405 s inside the benches. The
trim ends took 83 to 191 s a corner before the cut and 60 to 120 s after, a
spread that hides their saving. Run side by side on a core each at ss_cold,
the bench took 699.0 s before and 592.2 s after (the second shared its core
with the tt deck above for its first 1.5 minutes), with every figure as in
its run of Table 44. The cuts take 256 of the 2352 slicer-copy cycles of a
corner, 11%.

8.13 Trims from what the slicers see with cal high
--------------------------------------------------

The logic's offset step votes on whatever each slicer sees with ``cal``
high, so the benches now give it that. The mismatch bench runs each seed's
own gain stage at its operating point a second time with ``cal`` high, in
the same deck, and hands each seed's slicer input to the offset logic as
that seed's input during the votes. The offset after trim is then measured
as before, with ``cal`` low and threshold code 0. The bench prints the worst
slicer input with ``cal`` high (row ``offset_cal_input``, against the
trim's 50 mV reach) and the seeds whose offset step saturates a trim or
times out (row ``offset_cal_completes``, none allowed). The calibration
votes take the slicer's noise behind the gain stage's output network with
``cal`` high.

The lane bench runs the front end with ``cal`` high while the far end sends
PRBS7 through the channel, with the six slicers clocked where the lane
places them and their references on the DAC's network at code zero, and
samples the slicer inputs at every slicer's instant for one period of the
pattern. The lane's training takes these as every slicer's input while
``cal`` is high, so its trims, and the lane's, are the ones the chip would
find with data at the pads. Row ``offset_cal_with_data`` holds the offset
after trim of the nominal slicers at tt and ss_hot, the largest threshold
move of the trained trims by the model's map. The run took 32 to 33 s at tt
beside two other benches and 46 s in the 8-core CI run of commit ff10420. The lane with mismatch takes the same run on its own
mismatched cells, and its figure adds each slicer's own offset.

9 Layout step
=============

9.1 Wire loads counted twice
----------------------------

``rx_slice.sp`` carried its own wire capacitor on every net between blocks
(the CTLE and gain-stage outputs, ``cm``, the clocks, the references and the
slicer outputs), which the driving block already loaded with its own, so
those 33 nets carried two. The slice's input nets (``clk0``, ``clk180``,
``cal``, ``rst_n`` and the 84 code bits) carried none. Each net now carries
one, in the block that drives it, and a net driven from outside the slice
carries it in the block that receives it. The block benches lost the extra
wire they added per load for the same reason. ``make wires`` counts the
capacitors on each of the slice's 1172 nets. The lane at ss_hot (``signoff
sim`` lane bench, commit 9579f90) gave 0 errors in 127 symbols, a 149.7 mV
smallest eye and a 3.4% model error, as before the change.

10 Noise estimates
==================

The figures of this section come from the model bench (``signoff sim
signoff/cowlrx.toml model --corner tt,ss_hot``, then ``ss_cold,ff_cold``) at
commit e93cde7, on the schematic. The bench runs ``cowlrx/noise.py`` at its
own corner.

10.1 Slicer noise above the plan's voltage budget
-------------------------------------------------

The plan's voltage budget of about 17 mV held seven times 1.8 mV rms, from
stated estimates of 1.0 mV for the front end and 1.5 mV for the slicer. The
integration-phase run gives 4.04 mV rms for the slicer at tt and 4.82 mV at
ss_hot, input-referred, and the front end's run 1.62 and 1.73 mV, so the
budget is 34.1 mV at tt and 39.3 mV at ss_hot. The slicer gives 3.09 mV at
ss_cold and 3.44 mV at ff_cold, the front end 1.45 and 1.50 mV.

The slicer's drains carry about 0.4 fF at tt (their fall rate at mid-window
against the held current), so the latch nodes fall a quarter of the supply
within 6.2 ps of the clock edge (7.7 ps at ss_hot). A window that short
passes noise up to 80 GHz (65 GHz). The four input and reference devices
share one source node, and each adds the same current noise, so the density
(14.3 nV/sqrt(Hz) at tt) is that of two pairs. In a per-device listing of
a tt run with the window closed at a tenth of the supply, the four took
equal shares and the latch pair about 3% of the power. The noise functions
run alone at tt with the window closed at a tenth or at half of the supply,
instead of a quarter, gave 4.21 and 3.68 mV, so the figure does not rest on
where the window is taken to close.

The eye width row still holds at ss_hot (0.314 UI, from 0.372 UI) and at
ss_cold (0.388 UI). The stretch row through 10 dB holds at ss_cold
(0.299 UI) but falls to 0.196 UI at ss_hot (from 0.274 UI). Section 10.2
gives the fix.

10.2 Slicer noise against a longer window
-----------------------------------------

The input-referred noise power falls as the product of the input pairs' gm
and the integration window rises, so both were raised. Three attempts were made. Each
was checked with the model bench at ss_hot and ss_cold and the slicer bench
at the four corners (``signoff sim``, folders ``build/runs/model_aN`` and
``build/runs/slicer_aN`` of the commit named), on the schematic.

1. Commit 575659a: input and reference devices of 8 fins, a 16-fin tail,
   32-fin ``nmos_lvt`` gate capacitors on ``xp`` and ``xn`` and 4-fin drain
   precharge. The slicer gave 2.26 mV rms at ss_hot (14.9 ps window) and
   1.39 mV at ss_cold (18.0 ps), the 10 dB eye width 0.253 and 0.319 UI,
   and a resolution of at most 39.0 ps. At ss_cold the training with the
   front end's +75 mV offset failed in the threshold scans, because the top
   slicer's clean run reached code +127. Kickback of the wider reference
   devices into the DAC's 84 kohm output pulled code +127 from 493.5 to
   468.5 mV in the threshold map, and the lower noise let the clean run reach
   further. A trial with the former 1-fin drain precharge kept part of the
   last decision on the larger drains (0.8 to 1.8 mV of hysteresis at
   ss_hot).
2. Commit 7d9801d: 6-fin devices, a 12-fin tail and 36-fin capacitors, for
   less kickback with a 19.8 ps window and 2.28 mV rms at ss_hot (noise run
   alone). The resolution rose to 45.4 ps at ss_hot. The model bench stopped
   at both corners in the threshold-map run. Its ramp jumps to the next
   slicer's range 23 ps after the last sampling edge of a segment, inside the
   longer window, and that slicer's last decision flipped.
3. Commit f8481e6, kept: attempt 1 with a neutralizing gate on each
   reference (``refp`` on ``xp``, ``refn`` on ``xn``, 4 fins with source and
   drain on the drain), which matches the drain overlap of the reference
   device. The references' differential kickback at ss_hot fell from
   0.45 mV in attempt 1 to 0.03 mV in the slicer bench, and code +127 reaches 476.0 mV at ss_cold
   and 488.5 mV at ss_hot, where every training finished.

Table 10 compares the kept slicer with the one before, from the runs above
and ``build/runs/model_base`` and ``slicer_base`` at commit 98651aa.

.. list-table:: Table 10. Slicer before and after, ss_hot and ss_cold
   :header-rows: 1

   * - Figure
     - ss_hot before
     - ss_hot now
     - ss_cold before
     - ss_cold now
   * - Slicer noise (mV rms)
     - 4.82
     - 2.22
     - 3.09
     - 1.37
   * - Integration window (ps)
     - 7.7
     - 15.4
     - 8.6
     - 18.6
   * - Front-end noise (mV rms)
     - 1.73
     - 1.55
     - 1.45
     - 1.27
   * - Eye width, 8 dB channel (UI)
     - 0.314
     - 0.356
     - 0.388
     - 0.406
   * - Eye width, 10 dB channel (UI)
     - 0.196
     - 0.253
     - 0.299
     - 0.319
   * - Threshold at code +127 (mV)
     - 492.3
     - 488.5
     - 493.5
     - 476.0
   * - Worst resolution time (ps)
     - 36.7
     - 39.7
     - 31.7
     - 37.5
   * - Clock to output at 50 mV (ps)
     - 27.3
     - 33.2
     - 24.9
     - 31.9
   * - Aperture, slicer bench (ps)
     - 4.2
     - 6.6
     - 4.8
     - 7.9
   * - Input kickback, differential (mV)
     - 0.49
     - 0.80
     - 0.64
     - 0.97
   * - Input capacitance (fF)
     - 0.19
     - 0.39
     - 0.20
     - 0.41
   * - Supply current (uA)
     - 23.0
     - 40.5
     - 20.7
     - 37.9

The slicer's clock pin now loads the buffer with 1.13 fF with the clock low
and 1.36 fF with it high at tt (0.57 and 0.68 fF before, from an .ac run of
the cell), inside the 2 fF that ``benches/demux_timing.sp`` places for each
slicer. The slicer_dac and demux_timing benches hold stand-ins for the
slicer, so the change does not reach them.

The 8-fin trial of section 3.3 took 149 ps for one decision at ss_cold,
+200 mV and a 0.37 V input common mode. The slicer deck run by hand at
ss_cold with ``vcm`` at 0.37 V gave the kept slicer a worst resolution time
of 33.3 ps.

The lane at ss_hot (``signoff sim`` lane bench, commit f8481e6) gave 0
errors in 127 symbols, a 149.1 mV smallest eye and a 3.9% model error
(149.7 mV and 3.4% in section 9.1). Its transistors' timing centre moved to
178 ps against the model's 176 ps, which meets the 2 ps stretch row with no
margin, because the longer window moves the effective sampling instant. The
energy there was 0.186 pJ/bit. The mismatch bench at ss_hot gave 2.97 mV
worst after trim (section 10.3). Its threshold-voltage spread is the same
10 mV for every device, so the wider input devices do not lower the
untrimmed offset there (60.3 mV worst at ss_hot).

10.3 Calibration votes with the slicer's noise
----------------------------------------------

The mismatch bench's calibration now votes with the slicer's own noise at
the bench's corner, from the integration-phase run of section 10.1 with the
bench's source stand-in on each input, now the nominal gain stage's output
network with ``cal`` high. The front end adds none, since ``cal`` cuts the
slicer inputs from the gain stage. The seeds repeated in the last
logic run vote on noise of their own, so their copies may now settle up to
two codes apart, and the first copy's code is used. Table 11 gives the
mismatch bench (``signoff sim``, 16 seeds, commit f8481e6 for the
noise-free votes and da4f257 for the noisy ones) at the two corners run.

.. list-table:: Table 11. Offset after trim, noise-free and noisy votes
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Calibration noise (mV rms)
     - 1.75
     - 2.21
   * - Worst offset after trim, noise-free votes (mV)
     - 3.17
     - 2.78
   * - Worst offset after trim, noisy votes (mV)
     - 3.17
     - 2.97
   * - Seeds whose trim code changed
     - none
     - 2, one code each

11 Lane with mismatch
=====================

The figures of this section are from the schematic, from ``make
lane-mismatch`` and ``make lane-mismatch-untrimmed`` (bench
``lane_mismatch`` at tt, commit 9c26b8d, folders
``build/signoff/cowlrx.sim.lane_mismatch`` and
``cowlrx.sim.lane_mismatch_untrimmed``). Every leaf instance of the
slice gets a copy of its own with ``delvtrand`` on each transistor, drawn at
10 mV sigma from seed 1 (1837 transistors, none in the termination), and
every block run, the training and the lane deck use these copies. The
figures below are of the slicer before section 10.2. ``doc/margins.rst``
gives those of the present slicer, at 1x and 2x wire loads.

11.1 Aperture sweep not monotonic
---------------------------------

A first lane with every block run mismatched stopped in the aperture run
with "aperture sweep is not monotonic". The run's input steps of +-50 mV
were centred on zero, so a slicer whose offset comes near 50 mV is barely
overdriven in one direction. The bench now finds every slicer's threshold
with wide ramps before the aperture run and centres the steps on slicer 0's
(9.7 mV for seed 1).

11.2 Shared threshold map against per-slicer gains
--------------------------------------------------

A single map fitted through six mismatched slicers would carry their
offsets and their spread of threshold gain (section 8.4) into every code.
Each slicer's offset is therefore measured with its own DAC copy's
code-zero output behind the DAC's output network, and its gain at one code
near its working threshold, each ramp first coarse and then fine. The gains
came out at 0.87 to 1.05 and the offsets at -41.0 to +43.5 mV. The logic
gets each slicer's offset and its own maps. The gain mismatch of each
slicer's own DAC and the curvature of each slicer's threshold are left out.

11.3 Symbol errors do not show the trim
---------------------------------------

With trims as trained and with all trims at zero the lane made no error on
127 symbols, because the eyes of 149 to 198 mV hold offsets of up to
44 mV. The bench therefore also prints each slicer's margin, its threshold
from the block runs against the lane's samples on its own clock phase. The
least margin is 71.1 mV with the trims and 57.7 mV without them.

11.4 Lane with mismatch kept out of CI
--------------------------------------

The trained lane with mismatch was first held by rows of the project's own
at tt. signoff starts the runs in the order of the rows, and the project's
rows follow the locked ones, so the bench was the eighteenth run queued on
eight workers. In the CI run of commit 5caa697 it started 35 minutes in, on
a machine shared with other runs. Alone it would start after the first
slicer mismatch, front-end and model runs, about 17 minutes in, and end near
40 minutes, against the 30 minutes that CI aims at. The rows were removed,
and the bench stays in the configuration for ``make lane-mismatch`` and
``make wires2x``, which run it at 1x and 2x wire loads.

11.5 Lane with mismatch at ss_cold
----------------------------------

The same seed at ss_cold (``make lane-mismatch-ss-cold`` on commit 75eca1f,
before the DAC of section 8.8 and the CTLE of section 16.5) failed its
training at the threshold scans with step 4, code 2 on slicer 2, whose
threshold gain came out at 0.83. Its code +127 reached about 400 mV, short
of the outer eye's far edge, so the widest clean run of codes touched the
end code. The block runs took 311 CPU seconds before the training stopped.

With the DAC that holds its outputs at vdd/2 and the ranges held at the
slicer input (sections 8.7 and 8.8), the same target on commit 98ff580 (1815
mismatched transistors) trained in 3.70 us with threshold codes of -60, 0
and +72 on the first phase and trims of -8 to +10, and carried its 127
symbols without error, with a 149.2 mV smallest eye and a 63.4 mV smallest
slicer margin. It took 1284 CPU seconds and 19.3 minutes on two cores.
``doc/margins.rst`` gives each slicer's offset, trim and margin.

12 Clock buffer skew under mismatch
===================================

The figures of this section come from the clock mismatch bench
(``signoff sim signoff/cowlrx.toml clock_mismatch --corner C``, schematic).
It holds sixteen seed copies of the buffer with a 10 mV sigma threshold draw
on each of its eight transistors, and one nominal copy. Each copy drives the
divider and three slicers a phase, as in the slice, from 50 ohm sources with
the lane's 10 ps clock edges. The skew is the clk180b edge less the clk0b
edge less one UI, taken on rising and on falling edges. The nominal copy
gives under 0.001 ps at every corner.

12.1 One-picosecond target met without margin
---------------------------------------------

With a first stage of 6 and 4 fins, the worst of the sixteen seeds was
0.98 ps at ss_hot and 0.97 ps at ss_cold against the 1 ps phase skew of the
clock buffer in the plan (commit 5d44bd0). A least-squares fit of each
seed's skew to its eight draws leaves 0.01 ps of residue, so the skew is
linear in the draws. At ss_cold the first stage's pull-down moved the
rising-edge skew by 0.025 ps/mV and the second stage's pull-up by
0.010 ps/mV. The first stage drove a fan-out of about four, and its slow
c0n edge turned each threshold shift into delay.

The first stage was doubled to 12 and 8 fins (commit 87e823f). Table 7
gives both buffers. The first-stage sensitivity fell to 0.021 ps/mV at
ss_cold. By estimate about half of it is the input switching point, which
moves by some 5 mV for a 10 mV draw and so by 0.12 ps on the 40 mV/ps source
edge, whatever the buffer's size. Larger devices do not narrow the
threshold spread, because the specification gives 10 mV sigma per
transistor at every size. The insertion delay is from
``benches/clock_buffer.sp`` (``python -m cowlrx.spice run``, capacitors as
the slicer loads).

.. list-table:: Table 7. Clock buffer over sixteen seeds, 6:4 and 12:8 first stage
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Worst skew (ps)
     - 0.83, 0.70
     - 0.98, 0.79
     - 0.97, 0.83
     - 0.75, 0.67
   * - RMS skew, worse edge (ps)
     - 0.35, 0.31
     - 0.41, 0.34
     - 0.41, 0.36
     - 0.31, 0.28
   * - Buffer power, mismatch bench (uW)
     - 61.5, 61.7
     - 52.0, 51.2
     - 43.7, 44.6
     - 78.2, 79.1
   * - Insertion delay, rising (ps)
     - 12.9, 9.7
     - 15.8, 12.0
     - 14.3, 10.8
     - 10.8, 7.9

The shorter insertion delay moved the demultiplexer margins by under 0.5 ps
(``signoff sim signoff/cowlrx.toml demux_timing``, four corners, commit
87e823f). Setup margins are 35.2 to 48.6 ps and hold margins 40.8 to 54.2 ps.
The lane bench at tt, ss_hot and ss_cold (same commit, schematic) gave no
error in 127 symbols, smallest eyes of 168.8, 149.4 and 194.4 mV and
0.210 pJ/bit at tt, within 0.6 mV and 0.001 pJ/bit of the last CI run.

12.2 Skew in the timing budget
------------------------------

The model's timing budget takes 1 ps for clk0 against clk180 off every eye
width, beside 2.8 ps of random jitter, 0.5 ps of placement step and 2 ps of
aperture spread. The model bench (``make model``, commit c9e541d) gave
0.372 UI of eye width at ss_hot and 0.408 UI at ss_cold. These lie 7.6 and
9.8 ps above the 0.25 UI row, so through the 8 dB channel the lane could
carry about 8.6 ps of skew at ss_hot and 10.8 ps at ss_cold. The 10 dB
channel leaves 0.274 UI at ss_hot, only 1.5 ps above the same limit, and
a skew beyond 2.5 ps would lose that stretch row first. The term therefore
stays at 1 ps. The sized buffer's worst seed lies within it at every corner,
and 1 ps is 2.8 sigma of the ss_cold spread.

13 Front-end gain below its floor
=================================

The level budget of the plan holds the pad-to-slicer DC gain at 1.0 to 1.6,
and ss_hot sits near the floor (1.077 in the model bench's transfer run). The
model bench also prints the eyes with the front end's slicer-side voltages
(the PRBS run and the transfer points) scaled so that this gain is 0.95. The
threshold and trim maps, the noise estimates and the timing are kept, so
the front end's own noise is not scaled down with its gain. Table 8 gives
the figures (``make model``, commit c9e541d, model on schematic block runs).

.. list-table:: Table 8. Model eyes at the measured gain and at 0.95
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - Pad-to-slicer DC gain, measured
     - 1.077
     - 1.361
   * - Scale to a gain of 0.95
     - 0.882
     - 0.698
   * - Budgeted eyes, lower, middle, upper (mV)
     - 99.9, 135.3, 99.6 and 86.2, 117.4, 86.0
     - 136.4, 168.8, 136.0 and 90.3, 112.9, 90.0
   * - Eye width, smallest of three (UI)
     - 0.372 and 0.367
     - 0.408 and 0.396
   * - Eye width through 10 dB, smallest of three (UI)
     - 0.274 and 0.268
     - 0.321 and 0.308

A rerun with the resized clock buffer (commit 87e823f) gave the same
figures within 0.03 mV and 0.001 UI at both corners.

At a gain of 0.95 the smallest budgeted eye is 86 mV and the eye width
0.367 UI, both at ss_hot, so the eyes hold and the 1.0 floor is not where
the lane fails. The front end is left as it is, because more gain at ss_hot
would cost CTLE headroom or boost at the crossed corners.

Table 8 predates the noise runs of section 10. With the noise estimates in
the budget and the slicer of section 10.2, the sign-off run (``make
signoff``, commit 3cdbda5) gives at a gain of 0.95 a smallest budgeted eye
of 79.7 mV and an eye width of 0.349 UI at ss_hot, and 89.5 mV and 0.393 UI
at ss_cold. The project's rows ``eye_height_gain_floor`` (at least 30 mV)
and ``eye_width_gain_floor`` (at least 0.25 UI) hold these at the slow
corners.

9.2 Slicer bench's fine ramp started above the threshold
--------------------------------------------------------

With wire loads doubled the slicer bench stopped at tt with "rising threshold
of thr_p300 not found" (``make wires2x``, commit 3cdbda5). The coarse ramp's
first high decision came with well under 1 mV of overdrive, and q crossed
half the supply after the next clock edge, so the coarse threshold was placed
one 2 mV step late. The fine rising ramp, which started 2.5 mV below it,
began above the threshold and saw no rising edge. Both fine ramps now start
two coarse steps away and run longer. At 1x the bench gives the same figures
as before, and at 2x it finds every threshold at every corner.

9.3 Mismatch search stalled at ff_cold with doubled wires
---------------------------------------------------------

The untrimmed search of the slicer mismatch bench stopped at ff_cold with
"Timestep too small" at a clock edge 480 ps into the run (``make wires2x``,
commit 3cdbda5). The same deck ran through with the maximum step at 1 ps
instead of 2 ps, and with gear integration. The search now uses a 1 ps
step.

14 Logic flow
=============

``rx_logic`` goes through the stock ORFS flow for ASAP7 by ``flow/run.sh``
with ``flow/config.mk`` and ``flow/constraint.sdc``. Synthesis maps at the
slow corner, and every repair sees the slow and fast corners. These are the
kit's SS (0.63 V, 100 C) and FF (0.77 V, 25 C) Liberty views, and the kit has
no view at -40 C or 105 C, so the 5% derate, early and late on cells and
nets, is what covers the specification's temperature ends. The SDC is in ps
and fF.

Table 12 gives the routed figures and the run time before and after the
changes of sections 14.3 to 14.6. The run of commit 6d21275 is
``/usr/bin/time -v taskset -c 0-2 flow/run.sh`` with ``NUM_CORES=3``, and
its cells and slack are those recorded for commit 9888662. The run of
commit ecaf1c3 is the flow bench,
``/usr/bin/time -v taskset -c 0-2 signoff sim signoff/cowlrx.toml flow``,
which gives OpenROAD the three cores it may use. Slack is from the flow's own
timing after OpenRCX extraction, at each Liberty corner with the 5% derate.
The CPU time is user plus system time of the whole flow.

.. list-table:: Table 12. Routed logic, commits 6d21275 and ecaf1c3
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - 6d21275
     - ecaf1c3
   * - Worst setup slack, slow and fast (ps)
     - 40.9, 221.7
     - 35.6, 186.3
   * - Worst hold slack, slow and fast (ps)
     - 42.7, 17.5
     - 50.6, 22.4
   * - Worst hold slack from clk2g into clk1g, fast (ps)
     - 17.5
     - 196.7
   * - Routing violations after each pass
     - 1629, 141, 71, 4, 4, 0
     - 1229, 61, 44, 2, 2, 0
   * - Cells, without fill
     - 8980
     - 7504
   * - Hold buffers, tie cells and tap cells
     - 539, 874, 620
     - 56, 3, 371
   * - Cell area (um2)
     - 1055
     - 988
   * - Detailed routing, CPU time (s)
     - 1741
     - 1151
   * - Whole flow, CPU time (s)
     - 2392
     - 1632
   * - Whole flow, wall time on three cores (s)
     - 1179
     - 737

The clock phase and the input delays come from the schematic run of the
demux_timing bench (``signoff sim signoff/cowlrx.toml demux_timing`` at the
four corners, commit 6d21275). clk1g rises 20.0 ps (ff_cold) to 33.3 ps
(ss_hot) after clk2g, so the SDC gives clk1g a source latency of 20 ps early
and 34 ps late, and its period is 1000.0 ps at every corner. The demuxes
launch ``d`` 17.9 to 31.1 ps after the falling edge of clk2g, held as 15 and
35 ps.

14.1 Ripple carry missed 1 GHz at the slow corner
-------------------------------------------------

The first run of ``flow/run.sh`` (before commit 9888662, with the
platform's adder mapping, regular-VT cells only, 45% utilization and
``rst_n`` on every register) mapped adders onto the platform's full and
half adders. After clock tree
synthesis the worst setup slack at the slow corner was -619 ps, on the
16-bit saturating error counters of ``prbs7_check``. Their path ran through
the PRBS prediction, a population count and a ripple carry of 12 half
adders, 1.6 ns in all. The adders now go to ABC as plain logic
(``ADDER_MAP_FILE`` empty), which brought the same path to -164 ps in an
STA of the synthesised netlist without wires. Low-VT cells beside the
regular ones (``ASAP7_USE_VT = RVT LVT``) let synthesis and the repairs use
faster cells on that path, and the worst setup slack after clock tree
synthesis became +10.6 ps.

14.2 Reset release raced the divider's first clock edge
-------------------------------------------------------

``rst_n`` also releases the divider, whose first clk2g rising edge can follow
a clk0b falling edge by 39.6 ps at ff_cold (demux_timing bench,
``clk4g_delay_ps`` plus ``clk2g_delay_ps``). With ``rst_n`` on every register
and a 39 ps release budget, the recovery slack after clock tree synthesis
was -61 ps at the slow corner, because the reset buffer tree over about 900
registers took 180 ps. The release now goes through ``reset_sync``, two
flops on clk1g, and the retimed reset is timed as an ordinary clk1g path.
Training starts two cycles later. Section 14.5 makes that reset synchronous
in every other register.

14.3 Zero-cycle handover from clk2g to clk1g
--------------------------------------------

The captures of ``rx_deser`` changed on every clk2g rising edge, and every
clk1g rising edge is one of them, so the clk1g registers held against the
edge that launched the next capture and only the clock skew kept the two
apart. The flow builds one tree for clk2g and one for clk1g, and the clk1g
tree, over about 850 registers, was some 60 ps slower than the clk2g tree
over 50. The crossing therefore needed 539 hold buffers at the fast corner
(``HOLD_SLACK_MARGIN`` of 10 ps) and kept 17.5 ps of hold slack. The count
of 539 and the +10.6 ps of section 14.1 are from the bench run of commit
9888662 (``signoff sim signoff/cowlrx.toml flow``, folder ``build/flow``).
The -619 ps of section 14.1 and the -61 ps of section 14.2 are from the
first run.

Since commits 8ff3679 and ecaf1c3 the captures and the fill count of
``rx_deser`` pass through registers on the falling edge of clk2g, and the
clk1g registers take data that last changed 250 ps before their edge. Words,
decisions, ``word_valid`` and their latency are unchanged. The seven
synthetic cases of ``tests/test_logic.py`` give the same codes, training
times, word lag and code trace before and after. The crossing keeps 196.7 ps
of hold slack at the fast corner and 110.8 ps of setup slack at the slow
corner. The 56 hold buffers left sit on paths from the register port's
inputs, and the worst hold slack, 22.4 ps at the fast corner, is on the PRBS
history within clk1g.

14.4 Detailed routing outlasts the CI budget
--------------------------------------------

The bench of commit 9888662 was stopped at its 40-minute limit in the sixth
routing pass, and in the resumed run detailed routing took 1418 s of the
2224 s that the stages add up to. The router reroutes every region in each
of its first passes, each about as long as the first, and stops early only
once a pass leaves no violation, so the first pass's violations set how
long it takes.

A trial run of ``flow/run.sh`` on commit 4697a29, with ABC at 1000 ps and a
55% core, left 1664 violations after the first pass, about as many as at
30%. Nine in ten were on M2, 687 of them end-of-line keep-outs. The first
pass repeated with a DRC report (``detailed_route -output_drc``) showed that
of 439 distinct M2 conflicts between two nets, 268 joined two pins of the
same cell. The 150 AO221x1 cells, 2% of all cells, held 125 of these, the
AO32x1 cells 49 and the OA211x2 cells 44. Global routing had put 37% of M2 in
use against 5% of M4, but a trial that kept signals almost off M2 (layer
adjustment 0.9) still left 1443 violations. The cause is the pin access of
a few cells whose M1 pins lie too close for two landings on M2, and neither
congestion nor the placement density.

The configuration now keeps those cells and their relatives out
(``DONT_USE_CELLS`` in ``flow/config.mk``), and synthesis maps their
functions onto other cells. With the core at 60% and a placement density of
0.70 the first pass leaves 1229 violations, a quarter fewer than at 30%, and
the second 61 (Table 12). Detailed routing also takes the pin access that global
routing has already stored (``-no_pin_access``). On the trial's layout that
gave the same 1664 first-pass violations and saved about four CPU minutes.

The whole flow still takes 1632 CPU seconds, 27.2 minutes, against the 10
minutes that the CI budget needs. The first two routing passes, 5.3 and 8.5
CPU minutes, make up most of detailed routing's 1151 s, and global routing
with its pin access and repair takes another 206 s. A first pass on one thread took
6.7 CPU minutes against 7.6 on two threads for the same layout, so threads
add CPU time as well. What is left is set by the size of the logic, some
7,500 cells, on this router, and the flow does not reach 10 CPU minutes
without less logic.

Four more runs of ``flow/run.sh`` on three threads (commit a7ed3a1, each
from a clean folder) tried single settings against a control run of the
unchanged configuration, which took 1612 CPU s with 7654 cells and the
CI run's slack. Global placement without routability or timing drive
(``GPL_ROUTABILITY_DRIVEN`` and ``GPL_TIMING_DRIVEN`` at 0) took 1917 s,
because placement then keeps the synthesis buffers (8100 cells, 17% more
wire). One free site on each side of every cell in detailed placement
(``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``) took 1250 s. Pin access then
searched single cells in place of clusters of touching cells (27 CPU s
against 160), and the first routing passes each cost about 30% less for
about as many first-pass violations (1192). Its worst setup slack was
34.3 ps at the slow corner and its worst hold slack 17.1 ps at the fast
corner, with routing done after four passes. Two free sites took 2183 s,
with 36% more wire and six passes. Every trial met the five flow rows. The
one-site padding is not yet in the configuration, because no CI run has
been made with it. It would save about 12 of CI's CPU minutes and is the
first change to make. Section 14.11 makes it, and on the logic of that
section the routing passes cost the same with and without it, so its
saving is in pin access alone.

14.5 Tie cells beside every flop
--------------------------------

Every register had an asynchronous reset, which the flow mapped onto
DFFASRHQNx1, a flop with set and reset pins. The unused set pin of each took
a tie cell of its own, 874 in all. Since commit 4697a29 only ``reset_sync``
keeps an asynchronous reset, because its output must fall while the divider
holds the clocks. Every other register takes the retimed reset synchronously
on clk1g, and the captures and ``dec`` register of ``rx_deser`` and the PRBS
history have none, since decisions overwrite them every cycle. All flops
but the two of ``reset_sync`` now map onto DFFHQx4 and DFFLQx4, and three
tie cells are left. The reset test (``python -m cowlrx.logic_reset``, commit
ecaf1c3) finds no unknown output bit.

14.6 Clock uncertainty
----------------------

Until commit f63d20b the SDC held the divider's spread over the corners as
the latency range of clk1g and carried no uncertainty. It now gives 4 ps of
clock uncertainty for setup and hold, for the spread within one die. The
clock mismatch bench (``signoff sim signoff/cowlrx.toml clock_mismatch
--corner ss_cold``, commit 6d21275) gives 0.85 ps as the clock buffer's
worst skew over 16 seeds. clk1g passes through that buffer and three divider
stages, and each is taken at that worst skew. The route from the divider to
the logic is in neither bench.

14.7 Cell padding and a gate before detailed routing, both withdrawn
--------------------------------------------------------------------

Commit 86a757c padded every cell with one free site on each side in
detailed placement (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``), the trial of
section 14.4. The routed figures were 7647 cells in 1008.1 um2 with no
violation, setup slack of 34.3 ps at the slow corner and 186.8 ps at the
fast, and hold slack of 38.4 ps and 17.1 ps, the same on one, two and eight
threads. The flow took 1605 CPU seconds on two threads while model benches
ran on other cores, 1443 on one thread in the CI run of commit 31fbc08 and
1982 on eight threads in the CI run of commit c8153d6, against 1689 on
eight threads without the padding in the CI run of commit 2d3cd9c. The
trial's 1250 s on three threads of a quiet machine was not seen again, and
on eight threads the padded flow took more, so commit 0fea527 took the
padding out.

A trial with ABC mapping for area (``ABC_AREA``) gave 6906 cells after
synthesis against 7364, but the repair then added 584 buffers against 351
and 791 inverters against 383, and the routed logic had 7628 cells against
7654, so it took as long. It is not in the configuration.

Commit 86a757c also made the flow bench stop after global routing where
global routing's own worst setup or hold slack was negative, so that the
planted SDC fault (-75.2 ps of setup slack there) would not spend the
fifteen to twenty CPU minutes of detailed routing. Global routing's
estimate had run below the routed slack in every run (10.3 against 34.3 ps,
8.5 against 37.1 ps and 11.7 against 38.8 ps). The CI run of commit 31fbc08
showed that this cannot serve: the sign-off counts a planted fault as
caught only where a row that passed goes to fail on a figure, and a bench
that stops gives the row no figure, so ``flow_input_delay_extra_zero`` was
reported as not caught. Printing global routing's estimate under the row
would misstate it, since the row holds the routed logic's slack. The gate
was taken out again, and the fault reruns the whole flow.

14.8 Low-VT cells alone
-----------------------

Since commit 875cc3e the flow maps to low-VT cells alone
(``ASAP7_USE_VT = LVT``). The platform then takes its LEF, GDS, tap, tie,
fill and hold-buffer cells from the low-VT library, and every stage reads
five Liberty files at each corner, ten in all, where regular-VT cells beside
the low-VT ones made it read twenty. The SDC's driving cell on the register
port follows as ``BUFx2_ASAP7_75t_L``, since the regular-VT buffer is no
longer read. On the routed layout of the bench run below, with its SPEF,
the register port's worst setup slack at the slow corner is 319.7 ps with
that driver and 318.0 ps with the regular-VT one, and its worst hold slack
at the fast corner 25.0 ps and 25.2 ps, so the port keeps its margin with
either. Regular-VT cells alone are no choice, as they left -164 ps on
the PRBS counters (section 14.1).

Timing closes at both corners with the 5% derate and a wide setup margin.
After clock tree synthesis the worst setup slack is 101.4 ps against
23.1 ps with both flavours, and the routed logic keeps 98.0 ps at the slow
corner. Table 37 gives the routed figures of the flow bench on commit
875cc3e (``/usr/bin/time -v taskset -c 4,5,6 signoff sim
signoff/cowlrx.toml flow``, three threads), beside the run of commit ecaf1c3
from Table 12. The CPU time is user plus system time of the whole bench.

.. list-table:: Table 37. Routed logic with low-VT cells alone, commit 875cc3e
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - ecaf1c3, both flavours
     - 875cc3e, low-VT
   * - Worst setup slack, slow and fast (ps)
     - 35.6, 186.3
     - 98.0, 195.0
   * - Worst hold slack, slow and fast (ps)
     - 50.6, 22.4
     - 35.9, 18.5
   * - Setup and hold slack after global routing, slow (ps)
     - not recorded
     - 65.4, 35.0
   * - Setup and hold slack after global routing, fast (ps)
     - not recorded
     - 195.0, 14.4
   * - Routing violations after each pass
     - 1229, 61, 44, 2, 2, 0
     - 1152, 70, 20, 2, 2, 0
   * - Cells, without fill
     - 7504
     - 7585
   * - Cell area (um2)
     - 988
     - 1000.1
   * - Global routing with its pin access, CPU time (s)
     - 206
     - 437 (356 of pin access)
   * - Detailed routing, CPU time (s)
     - 1151
     - 2091
   * - Whole flow, CPU time (s)
     - 1632
     - 3019
   * - Whole flow, wall time on three cores (s)
     - 737
     - 1354

The CPU time of that run is nearly twice that of commit ecaf1c3, and the
cause is the machine, not the cells. Other work kept the load average at 7
to 11 on its eight cores through the run. A control run of the previous
configuration with both flavours (commit 31dd115, ``/usr/bin/time -v
taskset -c 4,5,6 flow/run.sh finish`` with ``NUM_CORES=3`` in a copy of the
project), made straight after it under the same load, took 2914 CPU s, 1917
of them in detailed routing over four passes (1295, 74, 55 and 0
violations), with 7654 cells in 1010.0 um2 and setup slack of 38.8 ps at
the slow corner. The same synthesis took 37 to 45 CPU s in the runs of that
hour, so the 3.6% between the two whole runs is within the machine's
spread.

The Liberty files cost less than was thought. OpenROAD reads the ten low-VT
files with both corners defined in 7.2 CPU s on one core, against 12.9 s for
the twenty of both flavours (mean of three reads each), and 16 steps of the
flow read them. One flavour therefore saves about 90 CPU s a run, about 3%
of the bench run above and 6% of the 1632 s of commit ecaf1c3, not 12%.

14.9 Stop after global routing
------------------------------

The flow bench (``cowlrx/flow_report.py``) runs the flow in two parts. The
first ends with global routing, after that step's own repair of the design
and of setup and hold on global routing's parasitics. The step then writes
the worst setup and hold slack at the slow and fast corners
(``flow/global_route_slack.tcl``). Where any of the four is negative, the
bench stops there and prints each negative slack under its row's own name,
so the row fails on a figure, together with every slack of that stage under
names that begin ``global_route_`` and a line that names the stage:

.. code-block:: text

   note: flow stopped after global routing with setup slack of -79.5 ps at
   the fast corner, so detailed routing did not run and the routed figures
   were not measured

A design whose four slacks are zero or more after global routing always
runs on to the routed layout, whose slack, violations, cells and area are
printed as before, with global routing's slack beside them. Timing is thus
held closed after global routing as well as after extraction of the routed
layout, which is stricter than the routed rows alone. A run that stops
prints no figure for what it did not reach: the rows whose slack is not
negative after global routing and ``routing_violations`` fail as not
measured. A corner report that is missing or unparsed fails the bench at
either stage.

This differs from the gate of section 14.7, which stopped without any
figure, so the sign-off saw no row go from passing to failing and counted
the planted fault as not caught. Each row now holds global routing's
estimate where that is already negative, and the routed slack otherwise.
Global routing's estimate has run below the routed slack at the slow corner
in every run recorded (65.4 against 98.0 ps at commit 875cc3e, and the three
runs of section 14.7).

The planted fault ``flow_input_delay_extra_zero`` was run from a copy of
commit 875cc3e with its patch applied (``patch -p1``), by the same command
on the same cores. The run stopped after global routing with -67.7 ps of
setup slack at the slow corner and -79.5 ps at the fast, and 34.8 ps and
14.6 ps of hold slack. ``setup_slack_slow`` and ``setup_slack_fast`` failed
on those figures, and the two hold rows and ``routing_violations`` failed as
not measured. The run took 910 CPU seconds (15.2 minutes) and 505 s of wall
time, of which global routing took 568 CPU s and its pin access 470 s.

On this machine the flow's two runs in CI therefore take about 3929 CPU s
(65.5 minutes), where a fault that reran the whole flow would take about as
much as the routed run again, some 97 minutes for the pair at the control
run's time. Pin access is now half of the stopped run. The stock global
routing step runs it unconditionally, and detailed routing reuses its result
(``-no_pin_access``, section 14.4), so moving it out of the stopped part
would mean overriding a command of the stock script, and it is not done.
Section 14.11 takes pin access from 470 to 16 to 43 CPU s by padding the
cells in detailed placement instead.

14.10 The shared datapath through the flow
------------------------------------------

With the shared threshold datapath (section 7.4) and the SDC of commit
56fe30c, the flow bench in the CI run of that commit on eight threads
routed 6029 cells in 804.7 um2 with no violation, against 7585 cells and
1000.1 um2 at commit 875cc3e. Setup slack was 79.5 ps at the slow corner
and 196.1 ps at the fast, and hold slack 35.6 ps and 15.5 ps. After global
routing the slacks were 43.7 and 195.4 ps for setup and 33.2 and 13.4 ps
for hold. The bench took 3135 CPU seconds on eight threads, and the same
flow on three threads of a loaded machine took 2613 CPU seconds, 1794 of
them in detailed routing, with the same figures to the last digit
(``signoff sim signoff/cowlrx.toml flow``, commit 26f02df with the same
logic and constraints). The same flow on one thread took 2607 CPU seconds and 44.0 minutes (commit 97eb965, ``signoff sim`` on a core of its own), only 17% less than on eight, so the flow's CPU time is set by its work, not its threads. On five threads of a machine shared with the two-core CI run, commit 97eb965, with the input delay on ``d`` of the next paragraph, gave the same figures to the last digit in 2881 CPU seconds. The planted fault stopped
after global routing in the CI run with -70.8 ps of setup slack at the
slow corner and -81.5 ps at the fast, in 911 CPU seconds.

The SDC of commit 97eb965 takes the input delay of ``d`` from the 2 GHz
demultiplexer, whose retiming stages launch 5.1 to 9.2 ps after clk2g falls
(section 4.4), widened to 0 and 35 ps in place of 15 and 35. The capture of
``d`` is half a clk2g period after its launch, so its hold check keeps about
250 ps either way.

14.11 CPU time of the flow
--------------------------

The one-thread run of commit 97eb965 (section 14.10) spent 2566 CPU seconds
in the flow's stages, 1970 of them in detailed routing and 293 in global
routing, of which pin access took 253. The trials below ran on commit
0509839 with the changes of Table 40, each by ``/usr/bin/time -v taskset
-c N flow/run.sh finish`` with ``NUM_CORES=1`` from a clean build folder,
on a core of its own. Other work kept the machine's load average at 8 to 11 on
its eight cores, and the same unchanged stage took up to 20% more or less
from one run to the next, so smaller differences are not read as effects.
Table 40 gives each trial. CPU times are user plus system time, added over
the stage logs.

.. list-table:: Table 40. Flow trials on one thread, commit 0509839
   :header-rows: 1
   :widths: 8 26 10 22 18 8 8

   * - Trial
     - Change
     - Pin access (s)
     - Routing passes (CPU s)
     - Violations after each pass
     - Routing (s)
     - Flow (s)
   * - 97eb965
     - none, the run of section 14.10
     - 253
     - 697, 836, 347, 42
     - 1126, 98, 42, 0
     - 1970
     - 2566
   * - A
     - one free site each side of every cell in detailed placement
     - 35
     - 711, 728, 359, 62, 5
     - 1268, 91, 36, 4, 0
     - 1908
     - 2250
   * - B
     - A, and the same padding in global placement
     - 34
     - 697, 759, stopped in the third
     - 1114, 77
     -
     -
   * - C
     - A, routing up to M5, final report trimmed
     - 43
     - 689, 786, 318, 32, 0, 129
     - 1171, 87, 14, 1, 1, 0
     - 2002
     - 2377
   * - D
     - A, routing up to M6, final report trimmed
     - 27
     - stopped before routing
     -
     -
     -
   * - E
     - C, one M1 to M2 rail cut in ten sites
     - 19
     - 704, stopped in the second
     - 1171
     -
     -
   * - F
     - A, core at 45% and placement density 0.55
     - 29
     - 683, stopped in the second
     - 978
     -
     -
   * - G
     - A, core at 35% and placement density 0.45
     - 34
     - 738, stopped in the second
     - 955
     -
     -

Pin access chooses an access point on every pin for each group of cells
that touch in a row, so that the vias of neighbouring cells keep their
spacing. Without padding the 6029 cells formed 3528 such groups, and
searching their combinations took the 253 s. One free site each side of
every cell in detailed placement (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``)
leaves about one cell a group (5694 groups in trial A), and pin access then
takes 19 to 43 s. The unique instances, 176 to 178 in every trial, were
not the cause. This is the padding that section 14.7 withdrew, kept now
for its pin access rather than for detailed routing, whose cost it leaves
where it was. Trial A routed 6025 cells in 803.7 um2 without violation,
with setup slack of 68.6 ps at the slow corner and 194.8 ps at the fast,
and hold slack of 35.5 ps and 16.1 ps.

The cost of detailed routing did not move. The router's first three passes
rip up and reroute every region that holds a violation, and the first pass
leaves 950 to 1300 violations spread over the whole core, so the second
pass reroutes nearly every region again. The first pass took 683 to 738 CPU
s in every trial and the second 728 to 836 s where it ran, and these two
alone exceed 1200 s. A profile of 12 s of trial C's first pass (``perf
record``) put 54% of the samples in setting up each region, its fixed
shapes and its design-rule engine, and 46% in the maze search. Routing only
up to M5, where M6 and M7 had carried under 0.5% of the wire, left the
first pass at 689 s and took six passes, and trial D, up to M6, was stopped
before routing to free its core for trial E. The platform's power grid
joins each M1 rail to the M2 rail above it with a cut every 36 nm, 132,000
cuts in all, and a grid with one cut in ten sites (``add_pdn_connect
-cut_pitch 0.54``) cut the router's V1 shapes from 139,703 to 16,412 and
its memory from 1.63 to 1.28 GB, but the first pass still took 704 s with
the same 1171 violations. Padding in global placement as well left the
first two passes at 697 and 759 s. A core filled to 45% or 35% in place of
60% (trials F and G) left 978 and 955 violations after first passes of 683
and 738 s, with 5% and 15% more wire, still spread over the whole core.
Every trial had 320 to 370 end-of-line keep-out violations on M2 after its
first pass, whatever the density, so these come from the cells' pins and
not from congestion. None of these is in the configuration. The flow cannot
reach 1200 CPU s on this router unless the first pass leaves most regions
clean, so that the second skips them.

The final report step also runs an IR drop analysis of VDD and VSS and
saves fifteen pictures of the layout. No row, neither ``flow_report.py``
nor ``make logic-layout``, which draws its picture from the GDS, reads
either. On the routed layout of commit 97eb965 the step took 42.5 CPU s
with both, 33.8 s without the pictures and 26.6 s without either. The
configuration now leaves the supply lists empty, and ``flow/final_slack.tcl``
answers the report's check for a built-in GUI no, so the step took 34.7 s in
trial C against 45.8 s in trial A. The final ``.odb``, SPEF and GDS are made
as before. Metal fill is off (``USE_FILL`` is 0), so its step only loads
and copies the database in 6 to 8 s. The fill cells take 10 s and the
repairs in global routing 5 s each, and these stay.

The planted fault ``flow_input_delay_extra_zero`` was run by
``/usr/bin/time -v taskset -c 0 signoff sim signoff/cowlrx.toml flow`` in a
copy of the final configuration with its patch applied. It stopped after
global routing with -71.6 ps of setup slack at the slow corner and -81.8 ps
at the fast, so ``setup_slack_slow`` and ``setup_slack_fast`` failed on
those figures, and took 331 CPU seconds (``cpu_seconds``), against 911 in
the CI run of section 14.10 on eight threads. Pin access took 34 s of it. A
stop after clock tree synthesis would save the global routing step, about
90 s, but the estimate there is the more hopeful one, 69.7 ps of setup
slack after clock tree synthesis against 37.2 ps after global routing in
trial A, so the fault would then fail on a figure 30 ps nearer zero. The
run stays as it is.

The flow bench of commit 43dc7cb on two threads
(``/usr/bin/time -v taskset -c 0,1 signoff sim signoff/cowlrx.toml flow``)
met every flow row. It routed 6025 cells in 803.7 um2 with no violation,
with setup slack of 68.6 ps at the slow corner and 194.8 ps at the fast,
hold slack of 35.5 ps and 16.1 ps, and after global routing 37.2 and
194.7 ps of setup slack and 35.6 and 16.1 ps of hold slack, all equal to
trial A's to the last digit. It took 2181 CPU seconds (``cpu_seconds``)
and 21.8 minutes. Its detailed routing took 1730 s against 1908 s in trial
A for the same five passes and violations, while the load average fell
from about 10 to 7, so two threads cost no more than one here. Table 41
gives the CPU time of each stage before and after. The one-thread column
is trial A with the final report step of trial C, the only two differences
from the configuration. The old configuration was not run on two threads.

.. list-table:: Table 41. CPU time by stage before and after (s)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage
     - 97eb965, one thread
     - 43dc7cb, one thread
     - 43dc7cb, two threads
   * - Synthesis
     - 39.5
     - 36.1
     - 42.0
   * - Floorplan
     - 41.4
     - 33.6
     - 42.0
   * - Placement
     - 104.2
     - 83.2
     - 113.1
   * - Clock tree synthesis
     - 46.5
     - 32.9
     - 57.7
   * - Global routing, with its pin access
     - 292.5 (253)
     - 88.3 (35)
     - 94.7 (16)
   * - Detailed routing
     - 1969.9
     - 1907.6
     - 1730.3
   * - Fill cells
     - 9.7
     - 9.9
     - 10.5
   * - Metal fill step and GDS
     - 14.3
     - 12.4
     - 13.1
   * - Final report
     - 48.5
     - 34.7
     - 41.1
   * - All stages
     - 2566.3
     - 2238.9
     - 2144.4
   * - Flow bench, ``cpu_seconds``
     - 2607
     - not run
     - 2181.4
   * - Stages up to global routing, the planted fault's run
     - 524.1
     - 310.2
     - 349.5
   * - Planted fault's bench, ``cpu_seconds``
     - 911, eight threads in CI
     - 331.2
     - not run

The one-thread fault column is the fault's own run. The other two give the
same stages of the good design's run, which the fault's run repeats with
only its input delay changed. The flow therefore takes about 2150 to 2250
CPU s on one or two threads, 330 to 420 s less than before, and its fault
about 330 s, 190 s less than the same stages before and under the 400 s
aimed at. The flow's aim of 1200 s is not met, for the reason given above.

15 Energy by block
==================

The slice brings out one supply pin for each block group (``vdd_term``,
``vdd_ctle``, ``vdd_gain``, ``vdd_slicer``, ``vdd_dac``, ``vdd_clk``,
``vdd_div`` and ``vdd_demux``). The lane bench ties each pin to the one
supply through a zero-volt ammeter of its own and prints each group's power
and energy per bit (``power_<group>_mw``, ``energy_<group>_pj_per_bit``)
over the window of the total, and the total without the termination
(``energy_no_term_pj_per_bit``). The CTLE's 100 uA bias reference is drawn
from the CTLE's pin. The groups must add up to the total within 0.1%, and
the bench fails if they do not, or if a group's current is missing, garbled
or zero.

The termination is centre-tapped to the slice's VDD, so the far-end driver
sinks part of its 12 mA through it. That part is 5.80 mA rather than half,
because the trace's 3.5 ohm of DC resistance a side sits in series with the
termination and not with the driver's own 50 ohm.

Table 13 compares the groups with the energy budget of the plan. The figures
come from one lane run at tt (``signoff sim signoff/cowlrx.toml lane
--corner tt``, commit 843a0d8, schematic), which carried 127 symbols without
error at 0.2126 pJ/bit, the same total as the last sign-off run. The groups
add up to the total within 1e-13 of it (``energy_split_error_pct``).

.. list-table:: Table 13. Power and energy per bit by block group at tt
   :header-rows: 1

   * - Block group
     - Budget (mW)
     - Power (mW)
     - Energy (pJ/bit)
   * - Termination
     - 4.2
     - 4.060
     - 0.1269
   * - CTLE, bias reference included
     - 1.4
     - 1.479
     - 0.0462
   * - Gain stage
     - 1.4
     - 0.758
     - 0.0237
   * - Slicers, six
     - 0.6
     - 0.173
     - 0.0054
   * - DACs, six
     - 0.4
     - 0.100
     - 0.0031
   * - Clock buffer
     - 3
     - 0.082
     - 0.0026
   * - Divider
     - 2, with the demultiplexers
     - 0.048
     - 0.0015
   * - Demultiplexers, six
     -
     - 0.105
     - 0.0033
   * - Total
     - 13
     - 6.803
     - 0.2126
   * - Total without the termination
     - 8.8
     - 2.744
     - 0.0857

Only the CTLE lies above its line, by 0.08 mW, of which the bias reference
is 0.07 mW. The termination, CTLE and gain stage draw 93% of the total. The
clock buffer is the largest gap to the budget. It is an inverter chain into
three slicers and the divider a phase, and the bench's 50 ohm sources, not
VDD, charge its input gates.

16 CTLE bias against the passives' spread
=========================================

The CTLE of 1.13 missed its two crossed-corner rows, the boost with slow
transistors and fast passives (5.06 dB at ss_hot, 5.73 dB at ss_cold) and
the input-pair VDS with fast transistors and slow passives (56.5 mV at
ff_cold). After the two trials of 1.13, a bias sweep and two designs were
run through the front-end, model and lane benches. Neither design is in
``circuits/ctle.sp``, for the reasons of 16.4. Section 16.5 gives the CTLE
and bias generator that met both rows and were taken into the product.
Unless a figure of 16.1 to 16.4 names another source, it comes from
``signoff sim signoff/cowlrx.toml BENCH --corner C`` (schematic) on a working
tree at commit 9a6e3b6 with the CTLE of each section, and the front-end runs
at a corner include both crossings. Each section gives its design's
devices, and neither netlist is in the product.

16.1 Bias current does not hold the boost
-----------------------------------------

The front-end deck's operating point, AC and DC runs were copied outside
signoff and rerun with the external reference swept from 70 to 170 uA. At
the ss_hot crossing the boost stayed between 4.73 and 5.09 dB and was
highest near 115 uA. More tail current lowers the tails' VDS and output
resistance, which shunts RS at DC, so the DC gain rises as fast as the gain
at 8 GHz. With ideal tail sources in the same copy the DC gain at ss_hot fell
by 0.5 dB and the boost at the crossing rose by 0.35 dB. A beta multiplier that set the whole tail current (8 and 32 fins,
2 kohm) gave 1.67 mA a side and 4.55 dB at that crossing. A bias that
follows 1/R therefore does not reach 6 dB, and the zero has to move less
instead. Every time constant of kit resistors and capacitors scales with
rscale times cscale, which is 0.77 at the crossing against 1.27 at ss. The
input pair's VDS at the ff_cold crossing needed a tail current about 15%
lower (60 mV at 85 uA of reference), and at ss_hot the same cut costs
0.25 dB of DC gain, where the pad-to-slicer gain is near its 1.0 floor.

16.2 First design: inverted-device zero capacitors
--------------------------------------------------

The 240 fF kit capacitor was replaced by one nmos_slvt of 13000 fins on each
source, gate at vdd, whose capacitance follows the transistors and not
cscale. Its gate capacitance is about 0.026 fF a fin at ss and 0.038 fF at
ff. The tails took 100 fins a side from a beta multiplier and 80 fins from
the external reference. Table 14 gives the figures.

.. list-table:: Table 14. First design against the CTLE of 1.13
   :header-rows: 1

   * - Figure
     - CTLE of 1.13
     - First design
   * - Boost, ss_hot crossing and ss_cold crossing (dB)
     - 5.06, 5.73
     - 6.14, 7.10
   * - Boost, ss_hot and ss_cold (dB)
     - 6.74, 7.70
     - 7.20, 8.18
   * - Input-pair VDS, ff_cold crossing (mV)
     - 56.5
     - 62.2
   * - Eye width, ss_hot and ss_cold (UI, model)
     - 0.356, 0.405
     - 0.298, 0.310
   * - Eye width through 10 dB, ss_hot and ss_cold (UI, model)
     - 0.253, 0.319
     - 0.210, 0.236
   * - Lane at ss_hot: symbol errors in 127, model agreement
     - 0, 3.88%
     - 0, 6.26%

The figures of the CTLE of 1.13 are those of the sign-off run of ea4ad45,
with the ss_hot crossing rerun here. Every row of the front end, model and
lane benches held, but the eye width fell by 0.06 UI at ss_hot and 0.1 UI at
ss_cold, and the stretch row of the 10 dB channel failed at both. The
capacitor was sized for 6 dB at the crossing alone, which put 0.74 dB more
peaking at 2 GHz into the ss_hot response, and the eye width fell as it did
with the larger kit capacitors of 1.11. The design was not kept.

16.3 Second design: larger pair and stronger tracking
-----------------------------------------------------

The peaking at 2 GHz is set by the zero, and the gain at 8 GHz with fast
passives by how far the pole sits above it. The second design sizes the
capacitors (11000 fins a side) for a zero close to that of the 240 fF
capacitor at ss, 0.3 dB more gain at 2 GHz at ss_hot, and raises the pole
with a 300-fin pair. The pair's smaller VGS costs VDS, so the loads drop to
140 ohm, and the beta multiplier sets 90% of the tails (153 fins a side,
20 fins from the external reference). The tails then carry 1.01 mA a side
at ss_hot, 0.64 mA at ss_cold, 0.74 mA at the ff_cold crossing and 1.43 mA
at the ss_hot crossing (operating point of the copied deck). The reference
settles within 200 ns of the start-up run's supply ramp at the four corners
and both crossings, and its start-up device carries at most 3.7 nA once it
is up. Table 15 gives the front end. The startup_error_mv figure at ff_cold
(0.018 mV) is reported by signoff as "not measured", because it is far
below its 2 mV limit. The CTLE of 1.13 gave 0.016 mV there.

.. list-table:: Table 15. Front end with the second design (frontend bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Boost (dB)
     - 8.27
     - 7.41
     - 8.09
     - 8.98
   * - Boost, rscale 0.85 and cscale 0.90 (dB)
     - 7.68
     - 6.21
     - 7.11
     - 8.98
   * - Input-pair VDS (mV)
     - 82.9
     - 85.3
     - 106.8
     - 85.0
   * - Input-pair VDS, rscale 1.15 and cscale 1.10 (mV)
     - 73.3
     - 85.3
     - 106.8
     - 63.7
   * - Tail VDS (mV)
     - 207.2
     - 151.8
     - 168.2
     - 262.0
   * - Input-pair VDS, far end at 0.735 V (mV)
     - 74.1
     - 71.2
     - 78.8
     - 85.0
   * - Return loss (dB)
     - 13.83
     - 12.24
     - 12.23
     - 14.48
   * - Ratio level mismatch
     - 0.932
     - 0.898
     - 0.907
     - 0.955
   * - Start-up error (mV)
     - 0.14
     - 0.49
     - 0.58
     - 0.018
   * - Pad-to-slicer DC gain
     - 1.121
     - 1.058
     - 1.168
     - 1.143

With the far end at 0.735 V the input pair keeps 63.7 mV at the ff_cold
crossing. At 105 C with fast transistors, fast passives and 0.665 V the
copied deck gives 74.9 mV of VDS, 64.6 mV with the far end high, and
7.88 dB of boost. The MOS capacitors are 1.4 to 1.5 times larger at ff than
at ss, so the boost at ff_cold rises from 6.42 to 8.98 dB, where no row holds
it. Table 16 gives the model and lane benches.

.. list-table:: Table 16. Model and lane with the second design
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - Eye width (UI, model)
     - 0.354
     - 0.336
   * - Eye width through 10 dB (UI, model)
     - 0.267
     - 0.258
   * - Eye width at a gain of 0.95 (UI, model)
     - 0.347
     - 0.329
   * - Budgeted eye at a gain of 0.95 (mV, model)
     - 70.9
     - 75.0
   * - Training time (us)
     - 3.75
     - 3.75
   * - Lane symbol errors in 127, model agreement
     - 0, 5.48%
     - 0, 3.40%
   * - Lane smallest eye (mV)
     - 139.2
     - 163.4
   * - Lane, model eye centres against the transistors (mV)
     - 2.49
     - 6.78

The eye width at ss_hot is within 0.003 UI of the CTLE of 1.13, and
ss_cold, now the narrower, lost 0.07 UI. The budgeted eye at a gain of 0.95
fell from 79.7 to 70.9 mV at ss_hot, because the lower loads take 0.19 dB
off the DC gain there. The lane's smallest eye went from 149.4 to 139.2 mV
at ss_hot and from 193.0 to 163.4 mV at ss_cold. At ss_cold the model's eye
centres now miss the transistors' by 6.78 mV, against 4.42 mV before and the
5 mV of their stretch row. The model bench at ff_cold gave an eye width of
0.434 UI (0.550 before). The lane was not run at tt or ff_cold, nor the
model bench at tt.

16.4 Why neither design was kept
--------------------------------

The second design meets both rows, but it was not taken into the product.
Its beta multiplier sets 90% of the tail current, and the specification has
the bench supply the CTLE's bias current, so the slice would no longer take
its bias from ``ibias``. A bias that starts from the bench's current and
follows 1/R does not reach 6 dB (16.1). Its zero capacitors are two
transistors of 11000 fins. Its margins fall at the corners that the
specification names. The eye width at ss_cold falls by 0.07 UI, the lane's
smallest eye falls by 10 to 30 mV, and the budgeted eye at the gain floor
falls by 9 to 15 mV. The stretch row of the model's eye centres is missed
at ss_cold, and the boost at ff_cold rises to 8.98 dB. The lane at tt and
ff_cold, the lane with mismatch and the doubled wire loads were not run on
it. Both crossed rows therefore stay unmet, with the best figures of the
product's CTLE (5.06 dB and 56.5 mV). The four recorded attempts on the
boost row (300 and 360 fF in 1.13, and the designs of 16.2 and 16.3) and
the three on the VDS row (140 ohm loads in 1.13, and 16.2 and 16.3) met
them only at these costs.

16.5 Bias generator outside the slice
-------------------------------------

The CTLE of 1.13 took a fixed 100 uA at ``ibias`` in every bench, so its
load drop followed rscale while gm times RS did not follow RS. Its boost
fell with fast passives and its input pair's headroom with slow ones, and
the designs of 16.2 and 16.3 met both rows only with a beta multiplier
inside the slice. Every bench now biases the CTLE from a generator of kit
devices outside the slice, ``ctle_bias`` in ``benches/ctle_bias.sp``. The
frontend and CTLE decks include it, and ``supplies`` in
``cowlrx/blocks.py`` puts it into every block run of the model, lane,
logic, lane-with-mismatch and noise benches. It is powered from the node
that fed the fixed source, which in the lane is ``vdd_ctle``, so the lane's
energy per bit still counts the bias. The datasheet's pin table states its
law and spread.

The CTLE has a 300-fin ``nmos_lvt`` pair, loads of 143 ohm, RS of 320 ohm
and a zero of two inverted ``nmos_slvt`` of 11000 fins with their gates at
vdd, which follows the transistors and not cscale. The generator is a beta
multiplier whose Rdeg of 4 kohm times rscale carries the difference of the
gate voltages of an 8-fin ``nmos_lvt`` reference and a 32-fin
``nmos_slvt``, with a 22-fin output device and a start-up inverter.

Five attempts led there, each run with ``signoff sim
signoff/cowlrx.toml frontend`` at the four corners, whose runs include the
crossings of the rows. The first three were run before the branch was
rebased onto main, on commits 5eb2cc6, 2db9d2d and caaae2c (now 5187cbb,
86ad11d and d7673fb), with a constant-gm generator of ``nmos_slvt`` alone,
Rdeg of 2 kohm times rscale and an 18-fin output.

- The CTLE of 16.3 without its beta multiplier (300-fin ``slvt`` pair,
  140 ohm loads, RS 295 ohm) gave 6.29 dB at the ss_hot crossing and
  68.5 mV at the ff_cold crossing, but 47.7 mV with the far end high at the
  hot crossing, since the generator's current rises with temperature.
- The pair on ``nmos_lvt`` gave 120.7 and 66.3 mV of headroom, but 5.97 dB
  of boost at the ss_hot crossing.
- RS of 320 ohm gave 6.37 dB at the ss_hot crossing and 67.0 mV with the
  far end high at the hot crossing, with every other frontend row met. The
  CTLE's DC gain was -4.02 dB at the ss_cold crossing, outside the plan's
  -3 +/-1 dB, which no row holds. Copies of the frontend decks of commit
  e816386, cut to their operating point, AC and DC runs, gave -3.77 dB
  with RS of 305 ohm, but
  6.13 dB of boost at the ss_hot crossing, and -3.84 dB with loads of
  143 ohm, at 1.9 mV of far-end headroom and 0.02 dB of boost.
- Loads of 143 ohm (commit 2ef8d7a) met every frontend row at every corner
  and crossing, and ``make crossed`` met every row. The model bench gave
  0.359 UI of eye width at ss_hot but 0.242 UI at ss_cold, against 0.25.
  The generator gave 60.3 uA there, so each tail carried 0.60 mA. The ISI
  share of the fit rose to 0.32 against 0.17 at ss_hot, and the fit's tail
  grew uneven, as the degenerated pair compressed the boosted edges. A
  working copy of that commit with a 22-fin output device (73.3 uA at
  ss_cold) gave 0.340 UI there. That output raises the current at ff_cold with slow
  passives, 105 C and 0.665 V from 96.5 to 117.0 uA, and a copy of that
  frontend deck left the input pair 61.1 mV with the far end high, 1.1 mV
  above its row.
- An ``nmos_lvt`` reference against the ``nmos_slvt`` degenerated device
  (commit 26ee47d) adds the flavours' threshold difference, which hardly
  moves with temperature, to what Rdeg carries. With Rdeg at 4 kohm and a
  22-fin output the current at ss_cold rose to 73.1 uA, while the hot
  crossing with slow passives stayed at 96.2 uA and kept 65.1 mV. The
  ratio of the current at ss_hot to that at ss_cold fell from 1.64 to
  1.29, and the current follows about 1/Rdeg in place of 1/Rdeg^1.3.

Table 17 gives the frontend figures of the last design against the CI run
of commit 0fea527, each row at its worst corner or crossing.

.. list-table:: Table 17. Front end of 16.5 against the CI run of commit 0fea527
   :header-rows: 1
   :widths: 46 27 27

   * - Figure, worst corner or crossing
     - CI, commit 0fea527
     - Commit 26ee47d
   * - Bias current at ``ibias`` (uA)
     - 100
     - 73.1 (ss_cold) to 130.9 (ff_cold, 105 C, 0.665 V)
   * - CTLE DC gain (dB)
     - -4.33 (ss_hot crossing) to -1.99 (ff_cold crossing)
     - -3.94 (ss_hot crossing) to -2.88 (ff_cold crossing)
   * - ``ctle_boost`` (dB)
     - 6.74 (ss_hot)
     - 7.57 (ss_hot)
   * - ``ctle_boost_fast_passives`` (dB)
     - 5.06 (ss_hot)
     - 6.45 (ss_hot)
   * - ``return_loss`` (dB)
     - 12.32 (ss_cold)
     - 12.21 (ss_cold)
   * - ``ctle_vds_in`` (mV)
     - 88.9 (ff_cold)
     - 124.8 (tt)
   * - ``ctle_vds_in_slow_passives`` (mV)
     - 56.5
     - 99.7
   * - ``ctle_vds_tail`` (mV)
     - 111.9 (ss_cold)
     - 97.7 (ss_cold)
   * - ``ctle_vds_far_high`` (mV)
     - 73.2 (ss_cold)
     - 100.4 (ss_hot)
   * - ``ctle_vds_far_high_slow_passives`` (mV)
     - 56.5
     - 99.7
   * - ``ctle_vds_far_high_hot_slow_passives`` (mV)
     - 54.5
     - 65.1
   * - ``frontend_startup`` (mV)
     - 0.47 (ss_hot)
     - 0.54 (ss_hot)
   * - ``frontend_rlm``
     - 0.898 (ss_hot)
     - 0.925 (ss_hot)
   * - Pad-to-slicer DC gain at the four corners
     - 1.077 (ss_hot)
     - 1.106 (ss_hot)

Table 18 gives the other benches run on commit 26ee47d, against the same
CI run.

.. list-table:: Table 18. Model, lane and logic of 16.5 against the CI run of commit 0fea527
   :header-rows: 1
   :widths: 46 27 27

   * - Row, corner
     - CI, commit 0fea527
     - Commit 26ee47d
   * - ``eye_width``, ss_hot and ss_cold (UI)
     - 0.356, 0.405
     - 0.353, 0.339
   * - ``eye_width_10db``, ss_hot and ss_cold (UI)
     - 0.253, 0.319
     - 0.264, 0.274
   * - ``eye_width_gain_floor``, ss_hot and ss_cold (UI)
     - 0.349, 0.393
     - 0.344, 0.329
   * - ``eye_height_gain_floor``, ss_hot and ss_cold (mV)
     - 79.7, 89.5
     - 77.1, 71.5
   * - ``training_time``, ss_hot and ss_cold (us)
     - 3.752, 3.752
     - 3.752, 3.752
   * - ``prbs_tt_errors`` and ``prbs_tt_symbols``, tt
     - 0 in 127
     - 0 in 127
   * - Smallest eye in the lane, tt (mV)
     - 168.8
     - 138.8
   * - ``model_agreement``, tt (%)
     - 0.91
     - 5.14
   * - ``energy``, tt (pJ/bit)
     - 0.2128
     - 0.2126
   * - ``model_level_means``, tt (mV)
     - 1.35
     - 0.90
   * - ``model_eye_centres``, tt (mV)
     - 0.91
     - 2.38
   * - ``model_timing_centre``, tt (ps)
     - 0
     - 0
   * - ``logic_failures``, ``logic_cases`` and ``reset_unknowns``, tt
     - 0, 10, 0
     - 0, 10, 0

The lane at tt carried its 127 symbols without error at 0.2126 pJ/bit,
against 0.2128 pJ/bit in the CI run. The CTLE's supply group, which now
includes the generator, drew 1.474 mW against 1.479 mW, with the 98.2 uA
of the generator at tt in place of the fixed 100 uA.

The planted fault ``ctle_cs_whole_resistor`` no longer applies, since the
CTLE has no ``Cs``. The same half-size slip on the transistor zero (5500
fins) left ``eye_width`` met at ss_hot (0.366 UI) in a model run at commit
bced879, before the rebase and with the fixed bias. Gates tied to vss in
place of vdd, which leave the zero transistors off with their overlap
capacitance alone, gave 0.207 UI at ss_hot but 0.292 UI at ss_cold
(patched copy of commit eb2986a), so the row would have caught it at one
of its corners only. The fault kept, ``ctle_zero_both_sides``, sizes each
zero transistor for both sides, 22000 fins. On a patched copy of commit
26ee47d the model bench gives 0.121 UI at ss_hot and 0.051 UI at ss_cold,
and every training ends at both corners.

Table 19 gives each run's CPU time, user and system, from
``/usr/bin/time`` on three cores of this machine.

.. list-table:: Table 19. Runs of commit 26ee47d
   :header-rows: 1
   :widths: 58 21 21

   * - Command
     - CPU (s)
     - Wall (s)
   * - ``signoff sim signoff/cowlrx.toml frontend --corner tt -j 3``
     - 90
     - 42
   * - The same at ss_hot
     - 77
     - 39
   * - The same at ss_cold
     - 131
     - 67
   * - The same at ff_cold
     - 141
     - 69
   * - ``make crossed JOBS=3``
     - 1395
     - 475
   * - ``signoff sim signoff/cowlrx.toml model --corner ss_hot``
     - 154
     - 81
   * - The same at ss_cold
     - 135
     - 72
   * - ``signoff sim signoff/cowlrx.toml lane --corner tt``
     - 373
     - 328
   * - ``signoff sim signoff/cowlrx.toml logic``
     - 116
     - 73
   * - Model bench at ss_hot, fault patched in
     - 127
     - 68
   * - The same at ss_cold
     - 129
     - 70

The lane at ss_hot, ss_cold and ff_cold and the model bench at tt and
ff_cold were then run on commit 8484a95, whose circuits and benches are
those of 26ee47d, with the same commands. Every row that gates held. The
lane carried its 127 symbols without error at each corner, with smallest
eyes of 152.1 mV at ss_hot, 155.8 mV at ss_cold and 114.7 mV at ff_cold
(149.4, 193.0 and 171.1 mV in the CI run) and model agreement of 1.85, 6.11
and 3.53% (3.88, 1.10 and 1.74%). The stretch row of the model's eye
centres was missed at ss_cold, 5.60 mV against 5 mV (4.42 mV in the CI
run), as with the design of 16.3. The model bench gave eye widths of 0.391
UI at tt and 0.382 UI at ff_cold (0.481 and 0.550 UI). These runs took 588,
530 and 1088 CPU seconds for the lane at ss_cold, ss_hot and ff_cold, and
146 and 199 for the model bench at tt and ff_cold. The lane with mismatch,
the doubled wire loads and the slicer mismatch bench, whose noise run now
carries the generator without a load, were not run on this design.

16.6 Bias current at start-up
-----------------------------

The start-up row ``frontend_startup`` judges the gain stage alone, which is
AC coupled to the CTLE and settles the same whether the CTLE is biased or
not. The start-up run of ``benches/frontend.sp`` now also prints the current
into ``ibias`` 3 us after its 100 ns supply ramp (``ctle_bias_ua``), and the
row ``ctle_bias_startup`` holds it between 70 and 145 uA at the four corners.
The operating point no longer prints it.

The limits are the generator's spread, rounded outward to 5 uA, so that a
generator that has not started fails the lower one and a generator far off
its law fails either. Copies of the frontend deck's operating point as
``signoff sim`` wrote it at ss_hot (commit 0509839) were rerun with the tt,
ss and ff models at 0.665, 0.70 and 0.735 V, at -40, 25 and 105 C and at
rscale and cscale of 0.85 and 0.90, 1 and 1, and 1.15 and 1.10, 81 points in
all. The current lay between 72.9 uA (tt, -40 C, 0.665 V, slow passives)
and 140.2 uA (ff, 105 C, 0.735 V, fast passives). The corner nearest a limit
is ss_cold, 3.1 uA above 70 uA. Table 47 gives the current over the supply
at the corners and at the crossings of the frontend rows, with the start-up
run's figure at the corner's own supply from ``signoff sim
signoff/cowlrx.toml frontend --corner C`` on commit fd655d2.

.. list-table:: Table 47. Current into ibias (uA, schematic)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Corner or crossing
     - 0.665 V
     - 0.70 V
     - 0.735 V
     - Start-up run
   * - tt
     - 94.96
     - 98.20
     - 101.4
     - 98.20
   * - ss_hot
     - 94.08
     - 97.35
     - 100.5
     - 94.08
   * - ss_cold
     - 73.13
     - 75.48
     - 77.78
     - 73.13
   * - ff_cold
     - 100.6
     - 104.5
     - 108.3
     - 108.34
   * - ss_hot, rscale 0.85 and cscale 0.90
     - 128.3
     - 133.9
     - 139.2
     - 128.28
   * - ss_cold, rscale 0.85 and cscale 0.90
     - 102.5
     - 106.1
     - 109.6
     - 102.45
   * - ff_cold, rscale 1.15 and cscale 1.10
     - 73.62
     - 76.48
     - 79.36
     - 79.36
   * - ff_cold at 105 C, rscale 1.15 and cscale 1.10
     - 96.23
     - 99.45
     - 102.6
     - 96.23
   * - ff at 105 C, rscale 0.85 and cscale 0.90
     - 130.9
     - 135.6
     - 140.2
     - not run

The start-up runs at tt with ``--at vdd=0.665,0.70,0.735`` on the same
commit gave 94.96, 98.20 and 101.38 uA, as the copies did. The current rises
with the supply by 0.88 to 1.16 times its value at 0.70 V per volt (0.94 at
tt), about 3.3% for each 35 mV. At tt about half of it is the core's, whose
current rose from 32.4 to 33.5 uA over the supply, and the rest the output
mirror's, whose ratio to the core rose from 2.93 to 3.03 against the 2.75 of
its fins, as its drain voltage follows the supply and the diode's does not.

A generator held off was tried on copies of the project, never committed,
each changed in ``benches/ctle_bias.sp`` alone. The generator starts without
its start-up device. Copies of commit 0509839 with the start-up figure added
to the deck, which then also printed the operating point's current, had the
gate of Nkick tied to vss or its drain moved to ngate. Their start-up runs
still gave 94.08 uA at ss_hot, and the first gave 128.28 uA at ss_hot with
fast passives and 73.13 uA at ss_cold, each equal to the operating point's.
Every device of the generator conducts in weak inversion while the supply
ramps, and the loop takes over from there. A deck of the generator alone
into a 20-fin diode, with Nkick's gate at vss, carried 11 nA at 20 ns of the
ramp, 26.5 uA at 50 ns and 63.2 uA at 80 ns at ss_cold, and started at the
four corners with either change. The row therefore does not show that the
start-up device works, which would take a slower ramp. A copy of commit
fd655d2 with pgate held at vdd by a 0 V source gave ``ctle_bias_ua`` of
0.0405 uA at tt and with either passives, and 0.576 uA at 105 C and 0.665 V
with slow passives (``signoff sim signoff/cowlrx.toml frontend --corner tt``
in the copy). ``ctle_bias_startup`` was missed, while ``frontend_startup``
was met with 0.28 mV (0.03 to 1.33 mV at the crossings). ``frontend_rlm``
was missed as well, 0.0499, since the hold also stops the operating point.

Two figures in the comments of ``circuits/ctle.sp`` come from the same
copied operating points. At ss_hot each tail carries 0.894 mA, 9.5 times the
generator's 94.08 uA, and each zero transistor shows 577 fF of gate
capacitance (687 fF at tt and 858 fF at ff_cold). AC runs of the copied
deck with the zero transistors at 9000 to 13000 fins gave 5.85, 6.18, 6.45,
6.68 and 6.87 dB of boost at the ss_hot crossing with fast passives, and
the gain at 2 GHz over DC at ss_hot rose by 0.30 to 0.32 dB for each
thousand fins.

The start-up figure adds one measurement to a transient that was already
run, and every other figure of the bench was unchanged. ``taskset -c 7
/usr/bin/time -v signoff sim signoff/cowlrx.toml frontend --corner ss_hot``
took 152.2 to 203.2 CPU seconds (user and system, mean 171.8) in six runs
of commit 0509839, and 146.2 to 187.6 s (mean 174.1) in six runs of commit
fd655d2, the two taken in turn, in either order, beside the machine's other
load. Over the six pairs the later commit took 2.3 s more on average, with
differences from -32.1 to +25.6 s.

17 Planted faults
=================

17.1 Faults that stopped their bench
------------------------------------

A planted fault must turn a passing row into a failing one, and a bench that
stops is no catch. The first two CTLE slips tried for the model row stopped
the model bench at ss_hot (``signoff sim`` on a patched copy of commit
160ca0d). A 24 fF degeneration capacitor, a dropped digit, closed every eye
(0 UI), and the three trainings then failed at centring, which fails the
bench's run by design. A 240 pF capacitor, a unit slip, left the CTLE's
full gain at every frequency above a few megahertz, and the transfer fit of
the compressed front end was no longer monotonic, which also fails the run.
The half-circuit slip came next. With 480 fF the zero falls to about
1.1 GHz, and at ss_hot training still ends and the eye width is 0.142 UI
against 0.25. The release run of commit 68e5ffe (``make release``) also ran
it at ss_cold, where the eye width was 0.177 UI but the trainings with
+-75 mV of front-end offset failed at the threshold scans, so the bench
stopped and the fault was not caught. The slip kept computes the zero with
the whole degeneration resistor in the half circuit, which halves the
capacitor to 120 fF and moves the zero to about 4.5 GHz. Its eye width is
0.237 UI at ss_hot, where the row fails, and 0.348 UI at ss_cold, and every
training ends at both corners (``signoff sim`` of the model bench on
patched copies of commits 160ca0d and b511a2e). The miss at ss_hot is
small, but the run is deterministic.

That slip no longer applies to the CTLE of section 16.5, whose zero is a
pair of inverted transistors. Its fault ``ctle_zero_both_sides`` sizes
each transistor for both sides, and section 16.5 gives its figures.


17.2 A fault patch that no longer applied
-----------------------------------------

The true comments of section 16.6 changed the lines round the CTLE's zero
transistors, and the planted fault ``ctle_zero_both_sides`` still carried
the old lines as its context. Its patch then failed to apply, and
``make wires2x`` on commit 2422ee2 ended SIGNOFF FAIL with "1 out of 1 hunk
FAILED" for that fault, as the CI run of the same commit did. The patch
was made again from the new file (commit a881f39), with the same two
changed lines and its first lines unchanged.

18 Slicer offset before trim
============================

The stretch row ``offset_untrimmed`` reports the worst offset of 16 seeds
before trim, 59.8 to 60.3 mV over the corners, with a sigma of 22.7 to
23.1 mV against the slicer's target of 20 mV (make signoff of commit
3cdbda5). Mismatch is drawn as 10 mV of threshold sigma on every
transistor, whatever its size, so a wider pair buys nothing. The slicer
subtracts the threshold ahead of the latch with a reference pair matched to
the input pair, and each of the four devices refers its own threshold error
to the input with unit weight. They alone give 2 x 10 = 20 mV of sigma, and
the latch and precharge devices add the rest. No sizing reaches the target
with a reference pair, and the trim covers the spread (``offset_trimmed``,
at most 4.12 mV after trim). No attempt at another topology was made.

19 Training time-outs and the reset test
========================================

19.1 Time-outs that could not fire
----------------------------------

Offset calibration, centring and the threshold scans ran for a fixed
number of cycles whatever their decisions were (355, 886 and at most 2477
cycles), against time-outs set by hand at 1000, 1000 and 6000 cycles. Only
the lock time-out could fire, and a settling count of 43 in place of 36
would have failed every training at centring without a clear cause. The
logic bench also checked the failing step and slicer but never the code.

``rx_logic`` now derives each time-out from the parameters that set its
step's length: the step's longest length plus two measurement slots of 53
cycles (461, 992 and 2583 cycles), and for the lock 16 attempts of 33
cycles (528). A generate-block ``$error`` stops the build where a time-out
exceeds its step's budget, which Verilator, Icarus and Yosys all honour
(``tests/test_logic.py``). Each step also waits for its input, so that a
stalled input reaches the time-out. Offset calibration restarts its first
settling count while the middle slicers still follow the PRBS, which shows
that the input short has not taken effect. Centring and the coarse scan wait
at code +-32 until an outer slicer shows a signal. No wait adds a cycle on
a sound input, and the nominal training still takes 3752 cycles to the same
codes (logic bench, commit f4ba8b0).

Three stall cases of the logic bench end in the time-outs, with code 4 and
slicer 7: the short left open during calibration (offset), no signal from
the start (centring), and the signal lost 300 ns into the scans. Every
failing case now checks step, code and slicer. The bench gave 0 failures in
10 cases (``signoff sim signoff/cowlrx.toml logic``, commit f4ba8b0, 259 s
on one core).

19.2 Reset test read while the logic was still in reset
-------------------------------------------------------

``tb/reset_tb.sv`` read the outputs 200 ps after ``rst_n`` rose, while
``reset_sync`` still held every register, with the inputs undriven, so an
unknown value after release could not be seen. The test now drives ``d``
from an LFSR on the falling edge of clk2g, holds ``reg_write`` low, steps
``reg_addr`` through every address and counts unknown output bits at every
clk1g edge for 40 ns after release. A copy of the RTL with ``train_cycles``
left out of reset (``tests/cases/train_cycles_no_reset.patch``, a deliberate
test bug) gives 64 unknown bits, so the count is shown to bite.

19.3 Time-outs from the counts that thr_adapt runs
--------------------------------------------------

``rx_logic`` typed its own copies of the counts that set the centring and
scan lengths (the 16-cycle centring window, 16 halvings, 32 coarse and 14
fine codes). With the shared datapath each slot grows by five evaluate
cycles, which the copies would not have seen. The centring time-out would
have stayed at 992 cycles against a 977-cycle step, so every training would
have failed at centring, and the scan time-out at 2583 against a longest
scan of 2729.

``rx_logic`` now sets every count once and passes it down to
``offset_cal`` (``TRIM_BITS``) and ``thr_adapt`` (``CENTRE_CYCLES``,
``HALVINGS``, ``COARSE_CODES``, ``FINE_CODES``, ``EVALUATE_CYCLES``), which
run their searches from those parameters. Each block stops elaboration on a
count its code width cannot take, and ``thr_adapt`` on an evaluate pass
shorter than its six slicers. The lengths and time-outs follow from the
same values, and the centring and scan budgets are 1200 and 6500 cycles.
A settling count of 42 is now the shortest that breaks the centring budget
(time-out 1207 cycles), and 43 gives 1226, which Verilator, Icarus and
Yosys all refuse (``tests/test_logic.py``).

The stall cases still end in their own time-outs with code 4 and slicer 7.
Counted from the start of the step as the bench polls it, the short left
open fails after 459 cycles (time-out 461), no signal after 1090 (1093) and
the signal lost in the scans after 2842 (2845), the difference being the
cycles between the step's start and the first status read.

19.4 Reset test with the clocks running through reset
------------------------------------------------------

The divider holds clk2g and clk1g low while ``rst_n`` is low, since NAND
gates on ``rst_n`` clear its counter and the flip-flop that gives clk1g.
``tb/reset_tb.sv`` toggled both clocks through its 20 cycles of reset, so
every synchronous reset acted before release, which never happens in the
slice. With the clocks held, only the two flops of ``reset_sync`` take
their reset before the first clk1g edge after release, and ``cal``,
``word_valid``, ``done`` and ``fail`` keep whatever their registers hold.
That is unknown after power-up, and ``cal`` and ``word_valid`` stay high
through a reset that falls during offset calibration. The test also read
the outputs at each clk1g edge before the registers had taken it, so at the
first edge after release it saw the values from before reset.

``rx_logic`` now gates the four status outputs with the retimed reset,
which ``reset_sync`` clears at once with ``rst_n``. The sequencer, the PRBS
checker and the register block still read the flags ahead of the gates.
The other outputs are undefined from the fall of ``rst_n`` until the first
clk1g edge after release, as the datasheet now states. Holding the DAC codes
as well would take 84 more gates, and no decision is used before
calibration has set them. The generic Yosys count (``yosys -p "read_slang
rtl/*.sv --top rx_logic; synth -top rx_logic; stat"``) goes from 4861 cells
at commit 0509839 to 4885 at commit c428075. Four of these are the gates,
and the rest is abc's mapping moving with the new signal names, since a
copy with the names changed and no gates gives 4889.

The test now holds the clocks as the divider does. An 8 GHz clk0b steps a
counter on its falling edge, reset clears the counter while clk0b is high,
and clk1g toggles 25 ps after each rising edge of clk2g and falls with
``rst_n`` at once. clk2g therefore stops low within a clk0b cycle of the
fall of ``rst_n`` and rises on the first falling edge of clk0b after
release. ``rst_n`` falls twice, 2.2 ns after a running start with every
register of the logic unknown and both clocks high, and again during offset
calibration with both clocks low. The releases come 112.5 and 20 ps ahead of
the first clk2g edge. The outputs are sampled 10 ps after every clk0b edge,
clear of the clk1g edges, and 1 ps after each edge of ``rst_n``. The four
status bits are counted from the fall of ``rst_n``, and all 242 output bits
from the first clk1g edge after release for 40 cycles. A status bit high
during reset stops the test with an error, which fails the row.

Table 46 gives the unknown bits in each window of the test, with the status
outputs ungated (the RTL of commit 0509839) and gated (commit c428075), from
``python -m cowlrx.logic_reset`` in Icarus.

.. list-table:: Table 46. Unknown output bits through reset
   :header-rows: 1
   :widths: 8 34 12 12 20 14

   * - Reset
     - Window
     - Instants
     - Bits counted
     - Ungated
     - Gated
   * - 1
     - ``rst_n`` low
     - 321
     - 4
     - 1284
     - 0
   * - 1
     - Release to the first clk1g edge
     - 3
     - 4
     - 12
     - 0
   * - 1
     - 40 cycles from that edge
     - 637
     - 242
     - 0
     - 0
   * - 2
     - ``rst_n`` low
     - 321
     - 4
     - 0, ``cal`` and ``word_valid`` high
     - 0
   * - 2
     - Release to the first clk1g edge
     - 2
     - 4
     - 0, ``cal`` and ``word_valid`` high
     - 0
   * - 2
     - 40 cycles from that edge
     - 624
     - 242
     - 0
     - 0

Of the other 238 output bits, 206 are unknown through the first reset, all
but ``word``, which the logic filled from ``d`` in the three cycles before
the fall. None is unknown through the second, which keeps the values from
before it. Every output is known at the first sample after the first clk1g
edge. A copy with ``train_cycles`` left out of reset gives 1024 unknown
bits, its 32 bits at the 16 instants of the one read of CYCLES after each
release. A copy with ``done`` ungated gives 324, and with ``cal`` ungated
the test stops on ``cal`` high (``tests/test_logic.py``).

The logic bench gave 0 failures in 10 cases and ``reset_unknowns`` 0, with
every training time and failure code as before (``signoff sim
signoff/cowlrx.toml logic`` at tt, commit c428075). It took 312.1 CPU
seconds on one core, against 311.2 with the Verilator models of commit
0509839, and the reset test's Icarus run takes 0.17 s against 0.14. The
planted fault ``gray_msb_swapped``, applied to a copy of commit c428075,
still fails ``logic_failures`` with 3 failures.

20 CI time
==========

CI must fit 140 CPU minutes, with at most 30 minutes of wall time on 8
cores and 100 minutes on 2. The CI run of commit 33e3e15 took 187 CPU
minutes and 1765 s on 8 cores, of which the logic's flow took 42.

20.1 Where the time goes
------------------------

Table 20 gives each bench's CPU time a run, from ``/usr/bin/time -v`` of
``signoff sim`` at one corner on three cores of this machine (commit
6d21275), and its share of a whole ``signoff run`` from the corners of its
rows and the planted faults that rerun it. CPU times on this machine move by
10 to 20% with the load of other runs.

.. list-table:: Table 20. CPU time by bench, commit 6d21275
   :header-rows: 1
   :widths: 22 22 28 28

   * - Bench
     - Runs in CI
     - CPU a run (s)
     - CPU in CI (min)
   * - lane
     - 4
     - 709 (tt) to 826 (ss_cold)
     - 51.4
   * - model
     - 4, and 2 for a fault
     - 244 to 257 (ss_cold)
     - 25.0
   * - slicer_mismatch
     - 4
     - 284 to 311 (ss_cold)
     - 19.4
   * - frontend
     - 7, and 4 for a fault
     - 51 to 70
     - 10.6
   * - logic
     - 1, and 1 for a fault
     - 221 (tt), with about 60 s of rebuild for the fault
     - 8.4
   * - slicer
     - 4
     - 107 to 135
     - 7.8
   * - clock_mismatch
     - 4
     - 90 (ss_cold)
     - 6.0
   * - slicer_dac
     - 4
     - 68 to 86
     - 5.0
   * - demux_timing
     - 4
     - 59 to 91
     - 4.7
   * - flow
     - 1, and 1 for a fault
     - 2392 (three threads)
     - 42 in the CI run
   * - build, lint and unit tests
     - 1
     - 120
     - 2.0

20.2 Shorter runs with the same figures
---------------------------------------

The lane sent 16 symbols after the 127 compared ones and ran 1 ns past
them. The last compared symbol is sampled 165 to 176 ps after its driver
edge, and the clk2g capture that reads it comes 0.70 to 0.73 ns after the
compared symbols end at the four corners. The lane now sends 4 symbols
after them and stops 0.85 ns after their end, 125 to 154 ps past that
capture (commit 3201b1f). One capture fewer breaks the comparison. With the
maximum step given, ngspice's steps do not depend on the stop time, and
the waveforms at tt and ss_cold agreed to ten digits up to the first symbol
no longer sent. Every one of the lane's 87 figures was unchanged at all
four corners, and its transient at tt took 505 CPU seconds against 564.

The front end's level transfer, the transfer and PRBS block runs and the
slicer-window run also stop once their last sample is taken (commits
652abed and dd09091). The model bench at ss_cold, the lane at ff_cold, the
slicer mismatch bench at ss_cold, the logic bench and the frontend bench at
ss_hot gave every figure unchanged. These trims save about 7.6 CPU minutes
of a whole run.

Three further trims were tried and set aside. KLU on the mismatch searches
ran 15% faster but moved seed 11's trimmed offset at ff_cold by one search
step (3.424 to 3.177 mV). A 2 ns limit on the start-up run moved its error
from 0.1292 to 0.1275 mV. Starting the lane 0.5 ns earlier and a narrower
aperture sweep would save about 4 CPU minutes, but both move figures at the
solver's noise or narrow a search margin, and neither was made. Section
20.9 later replaced the single aperture sweep by a coarse and a fine one
over the same window.

A 2 ps step limit on the front end's level transfer, set aside at first, is
now made (commit 86a757c): it moves no figure by more than a few parts in a
million, far inside the solver's own tolerance. The deck of the CI run of
commit 2d3cd9c at ss_hot, run by hand both ways, gave ``frontend_rlm``
0.897719 against 0.897716 and ``out_top`` 345.2015 against 345.2000 mV, and
the transient took 16.3 s against 30.7 s, about 14 s of each of the
twelve frontend runs in a CI run.

Four more trims were tried in this step and set aside, each because it
moved figures by more than the solver's noise:

- A 4 ps step limit in place of 2 ps on the block runs and the lane. The
  model bench at ss_cold took 152 CPU s and the lane at tt 459 s against
  647 s, but the threshold map's gain moved by 1.9 to 2.8%, its fit
  residual at tt from 1.65 to 3.09 mV, the eye widths by up to 1%, three
  trained threshold codes by one or two, and ``model_error_pct`` at tt from
  0.91 to 1.77%.
- KLU on the lane's transient, whose device evaluation is 83% of its time
  (393 of 475 s at tt) and its factoring only 9%: the run had passed 600 s
  when it was stopped, so it was slower.
- A 1 ps step in place of 0.5 ps on the slicer bench's threshold ramps:
  the thresholds at 200 mV moved by 0.1 mV and their resolution times by
  0.4 to 0.6%.
- ABC mapping for area in the flow (section 14.7).

20.3 The logic's flow
---------------------

Section 14 brings the flow from 2392 to 1632 CPU seconds on three threads,
with 1476 fewer cells. Its planted fault reruns it whole, so the flow and
its fault take about 55 CPU minutes of a CI run, and the 10 CPU minutes
that the budget needed for the flow was not reached (section 14.4).

20.4 Measured CI time
---------------------

Table 21 gives the CI runs of this section and of section 20.5. Each is
``.ci/run`` on a fresh clone with an empty HOME and no standard input, under
``/usr/bin/time -v``. The two-core runs were pinned with ``taskset -c
0,1``, so ``nproc`` gave 2, while other work used the other cores.

.. list-table:: Table 21. CI time
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Wall time
     - CPU time (min)
     - Verdict
   * - 8 cores, commit 2d3cd9c
     - 1862 s (31.0 min)
     - 194.1
     - SIGNOFF OPEN
   * - 2 cores, commit 3305d41
     - 5478 s (91.3 min)
     - 176.7
     - SIGNOFF OPEN
   * - 8 cores, commit 31fbc08, flow on one thread
     - 2485 s (41.4 min)
     - 166.3
     - SIGNOFF FAIL (section 14.7)
   * - 8 cores, commit c8153d6
     - 2063 s (34.4 min)
     - 209.6
     - SIGNOFF OPEN
   * - 2 cores, commit 99fe4bd
     - 5561 s (92.7 min)
     - 181.5
     - SIGNOFF OPEN
   * - 8 cores, commit 0fea527
     - 1830 s (30.5 min)
     - 190.7
     - SIGNOFF OPEN
   * - 2 cores, commit 98ff580 (section 20.6)
     - 8257 s (137.6 min)
     - 269.1
     - SIGNOFF OPEN
   * - 8 cores, commit 56fe30c, six in its last 19 minutes (section 20.8)
     - 2912 s (48.5 min)
     - 294.0
     - SIGNOFF OPEN
   * - 2 cores, commit 97eb965 (section 20.8)
     - more than 81 min, not finished in this step's session
     - not measured
     - not reached
   * - 2 cores, commit 2422ee2 (section 20.10)
     - 6941 s (115.7 min)
     - 225.6
     - SIGNOFF FAIL, a fault's patch that no longer applied (section 17.2)

In the 8-core run the unit tests took 50 s, the rows 1161 s and the four
planted faults 591 s. The flow took 1689 CPU seconds on eight threads
(1632 on three), and the four lanes about 47 CPU minutes. CI therefore
misses 140 CPU minutes by about 54, and the flow with its fault's rerun is
56 of them. What is left of the flow is set by the router's first passes
over about 7,600 cells (section 14.4), and what is left of the benches by
device evaluation in the lanes and block runs, which no figure-neutral trim
has reached.

20.5 The third attempt, and what stands between CI and 140 CPU minutes
----------------------------------------------------------------------

This step kept one change, the 2 ps step of the front end's level transfer
(section 20.2), about 14 s of each frontend run. It tried three more in CI
and took each out again:

- Cell padding in the logic's flow (section 14.7), which took more CPU time
  on eight threads.
- A stop of the flow bench after global routing (section 14.7), which left
  the flow's planted fault uncaught.
- One worker a bench in CI (``COWLRX_WORKERS=1`` in ``.ci/run``). The model
  bench at tt on one core of this machine took 205.7 CPU s with three
  workers against 181.6 s with one (commit 86a757c), 13% more for the same
  figures, since ``signoff run -j`` already keeps a bench run on every
  core. In CI it did not pay: with one worker the benches ahead of the
  flow in the run's queue took longer, the flow started 9.3 minutes into
  the rows, and the 8-core run of commit c8153d6 took 2063 s and 209.6 CPU
  minutes, and the 2-core run of commit 99fe4bd 5561 s and 181.5 CPU
  minutes (Table 21), more than the runs of commits 2d3cd9c and 3305d41.
  The 2-core run shared the machine with two helpers' runs on the other six
  cores.

The flow on one thread in CI (commit 31fbc08) took 1443 CPU seconds but
started late in the run's queue, so its 18 minutes of routing made the run
2485 s long. On eight threads in the CI run of commit c8153d6 the same
flow, with the same routed figures to the last digit, took 1982 CPU
seconds, and its planted fault as much again.

With one process a bench, each run's wall time in that CI run is its CPU
time, so Table 22 gives the CPU time by bench as CI spends it.

.. list-table:: Table 22. CPU time by bench in the CI run of commit 31fbc08
   :header-rows: 1
   :widths: 28 20 26 26

   * - Bench
     - Runs
     - CPU a run (s)
     - CPU in CI (min)
   * - lane
     - 4
     - 703 (ss_hot) to 785 (ff_cold)
     - 49.1
   * - flow
     - 1, and 1 for a fault
     - 1443 (one thread)
     - 24.1; the fault's rerun stopped after global routing in that run
   * - slicer_mismatch
     - 4
     - 334 to 388
     - 24.5
   * - model
     - 4, and 2 for a fault
     - 215 to 232
     - 14.9, and 7.5 for the fault
   * - slicer
     - 4
     - 121 to 133
     - 8.5
   * - clock_mismatch
     - 4
     - 101 to 109
     - 7.0
   * - slicer_dac
     - 4
     - 69 to 101
     - 5.6
   * - demux_timing
     - 4
     - 63 to 73
     - 4.5
   * - frontend
     - 8, and 4 for a fault
     - 24 to 32
     - 3.7, and 1.8 for the fault
   * - logic
     - 1, and 1 for a fault
     - 189, and 36 to rebuild for the fault
     - 3.2, and 3.7 for the fault

The rows other than the flow's take about 121 CPU minutes, and the faults
other than the flow's about 13, so CI without the logic's flow would take
about 137 CPU minutes on 8 cores. The flow's two runs would take about 48
more on one thread and took 66 on eight with the padding (commit c8153d6)
and about 56 on eight without it (commit 2d3cd9c).
140 CPU minutes are therefore out of reach without weakening something the
specification or the review asks for, and ``ci-time`` stays on the pending
list with the figures of Table 21. What would reach it is design work, not
trims:

- The lane's transient is 83% device evaluation (section 20.2), and the six
  demultiplexers hold 948 of its 1861 transistors, 15 static latches of ten
  transistors each with their clock inverters. A demultiplexer of fewer
  devices would shorten the four lanes and the demux bench.
- The logic's flow scales with its cells, and ``thr_adapt`` is more than
  half of the logic (3418 of the 6163 cells of a plain Yosys synthesis),
  most of it six copies of the same search and scan datapath. A datapath
  shared over the slicers would lengthen training, which has room against
  its 20 us limit (3.75 us), and shorten both flow runs.
- The mismatch bench's two searches run 48 slicer copies at a 1 ps step,
  which the doubled-wire case needs at ff_cold (section 9.3).

20.6 CI with the step's circuits
--------------------------------

The CI run of commit 98ff580 pinned to two cores (Table 21) holds the CTLE's
bias generator and transistor zero, the DAC without its loop and the
mismatch bench's searches at the DAC's end codes. Against the CI run of
commit 99fe4bd on two cores, the end searches add 105 to 196 CPU seconds a
corner to the mismatch bench (section 8.7), and the lane at ff_cold took
1088 CPU seconds against about 785 in a run of its own (section 16.5), since
the new CTLE's larger transistor zero and lvt pair add device evaluations.
The run shared the machine with ``make wires2x`` on four other cores and the
lanes with mismatch and ``make crossed`` on two more. It took 8257 s (137.6
min) of wall time and 269.1 CPU minutes, and ended SIGNOFF OPEN: the rows
took 6415 s with 48 of 53 items passed, and the faults 1679 s with 4 of 4
items passed. Against 99fe4bd's 5561 s and 181.5 CPU minutes, it misses the
100 minutes on two cores as well as the 140 CPU minutes. During this run the
machine ran eight or more simulations and the flow's threads at once on its
eight cores, so the CPU time is inflated by the sharing and cannot be set
against the earlier runs of Table 21 figure for figure. A run on an
otherwise idle machine was not made in this step.

20.7 Fill symbols against the pulse's length
--------------------------------------------

The lane sends 32 symbols before the 127 compared ones, and the pulse is
fitted over 30 UI. In the lane at tt of commit 31dd115 the fitted cursors
fall to 0.3 mV at 19 UI and stay within 0.25 mV of zero from 20 to 29 UI,
about the fit's own uncertainty. The block runs and the lane were run with
24 fill symbols against 32 (``make lane``, one worker, tt and ss_cold, the
circuits of commit 31dd115), and Table 38 gives the figures that moved most.

.. list-table:: Table 38. Lane figures with 32 and 24 fill symbols, commit 31dd115
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 32 and 24
     - ss_cold, 32 and 24
     - Row
   * - Smallest eye at the slicer inputs (mV)
     - 138.90, 138.90
     - 155.82, 155.82
     - eye_height
   * - Model error (%)
     - 5.061, 5.074
     - 6.085, 6.081
     - model_agreement
   * - Model eye centres against the lane (mV)
     - 2.38, 2.40
     - 5.60, 5.43
     - model_eye_centres
   * - Model timing centre (ps)
     - 163, 163
     - 170, 169
     - (lane set-up)
   * - Model timing centre against the lane (ps)
     - 0, 0
     - 1, 2
     - model_timing_centre
   * - Smallest budgeted model eye (mV)
     - 91.34, 91.46
     - 97.34, 97.88
     - (model)

At tt every one of the 88 figures stayed within 0.13%, but at ss_cold the
model's timing centre moved by one 1 ps step and the timing-centre error
reached its 2 ps goal, because the symbols before the first fill symbol
then fall inside the 30 UI span and the fit's equations change. The fill
symbols were therefore left at 32, at least the fitted span. Fewer would
save about 5% of the lane's transient (the four runs took 928 to 989 CPU
seconds against 944 to 981 on a loaded machine, which hides that gain).

20.8 CI with the design cuts
----------------------------

This step cut the devices and cells that set CI's cost. The demultiplexer
holds 68 transistors instead of 158 (section 4.3), the DAC 60 instead of
88 (section 3.7), and the slice 1163 instead of 1815. One evaluate-and-check
datapath serves the six slicers (section 7.4), so the flow's synthesis maps
5435 cells instead of 7364 and the routed logic holds 6029 instead of 7654.
The flow reads low-Vt cells alone, and its bench stops after global routing
where a slack there is already negative, so the planted constraint slip
costs 911 CPU seconds instead of a whole flow (section 14.8). The lane,
model, logic, mismatch, clock-mismatch and flow benches now print their own
CPU time, that of the process and of every simulation that it waited for
(``cpu_seconds``), so a CI run gives each bench's cost.

Table 39 gives the CPU time of each bench in the CI run of commit 56fe30c on
8 cores. The deck benches print no CPU time. Their share is the run's total
less the command benches, and one run of each at ss_cold took 48 s
(frontend), 97 s (slicer), 36 s (DAC) and 183 s (demux bench) on a core of
its own (``signoff sim ... --corner ss_cold``, the frontend and slicer benches
with their crossings, 190 and 388 s in all).

.. list-table:: Table 39. CPU time by bench in the CI run of commit 56fe30c on 8 cores
   :header-rows: 1
   :widths: 28 16 30 26

   * - Bench
     - Runs
     - CPU a run (s)
     - CPU in CI (min)
   * - lane
     - 4
     - 774 (ss_hot) to 904 (ss_cold)
     - 55.1
   * - flow
     - 1, and 1 for a fault
     - 3135 (eight threads), 911 for the fault
     - 52.3, and 15.2 for the fault
   * - slicer_mismatch
     - 4
     - 642 (ff_cold) to 872 (tt)
     - 51.1
   * - model
     - 4, and 2 for a fault
     - 372 to 391, 409 and 428 for the fault
     - 25.5, and 14.0 for the fault
   * - clock_mismatch
     - 4
     - 180 to 195
     - 12.5
   * - logic
     - 1, and 1 for a fault
     - 330, 368 for the fault
     - 5.5, and 6.1 for the fault
   * - deck benches, build, lint and unit tests
     - 
     - 
     - 56.9, the rest of the run's 294.0

The run took 2912 s and 294.0 CPU minutes, and ended SIGNOFF OPEN with the
five crosstalk rows open, every other row met and all four planted faults
caught (return loss 6.27 dB, eye width 0.049 UI, three logic failures, and
setup slack -70.8 ps after global routing). The rows took 2159 s and the
faults 548 s. Twenty-nine minutes into it, a two-core run of the next
commit was started on cores 0 and 1, and the 8-core run's processes were
moved to the other six cores for its last 19 minutes, the flow's detailed
routing and the faults. CI therefore misses both its CPU budget and its
8-core wall time, by more than before, although the slice lost a third of
its transistors and the logic a fifth of its cells.

What stands in the way:

- The benches' CPU time grows when eight run at once. Each command bench
  runs its block runs on three workers, so up to 24 simulations share 8
  cores, and the run had about two million involuntary context switches.
  The lane at tt on one worker and a core of its own took 634 CPU seconds
  (``signoff sim ... lane --corner tt`` with ``COWLRX_WORKERS=1``, commit
  97eb965), against 782 s in this run. The earlier CI runs of Table 22 gave
  215 to 232 s for the model bench and 703 to 785 s for the lane, so this
  run's CPU time cannot be set against theirs figure for figure.
- The flow on eight threads took 3135 CPU seconds for 6029 cells, and on
  one thread 2607 (section 14.10), against 1443 on one thread for 7654
  cells at commit 31fbc08 (section 20.5). Detailed routing alone took 1794
  CPU seconds of 2613 on three threads. The same flow and lane cost more
  CPU seconds on this session's machine than the runs of Table 22 on
  earlier ones, so the tables of different sessions are not comparable.
- The lane is still the largest bench. On one worker and a core each, run
  side by side, the lane at tt took 634 CPU seconds on commit 97eb965
  against 861 s on commit 31dd115, 26% less for a third fewer transistors,
  with the same PRBS7 result and a smallest eye of 138.86 against
  138.90 mV. The block runs and the model's training are the rest of it.
- The mismatch bench's 48 slicer copies at a 1 ps step and its end-code
  searches take 642 to 872 s a corner (section 8.7).
- The flow's rows follow the others in the locked limits, so signoff starts
  the flow about 15 minutes into the rows, and its 20 minutes on eight
  threads set the 8-core wall time.

The run of commit 97eb965 pinned to two cores (``taskset -c 0,1``, fresh
clone, empty HOME, other work on the other six cores) had run 81 minutes
when this was written, 77 of them in the rows. The lanes, model, mismatch,
logic and frontend benches were done, the flow had run 11 minutes on two
threads, and the clock-mismatch bench at three corners, the slicer, DAC
and demux benches and the four faults had not started. It therefore takes
more than 100 minutes on two cores, and may exceed CI's 120-minute limit
on a two-core machine. It was still running when the session that made
this step ended, so Table 21 gives no wall or CPU time for it.

``ci-time`` stays on the pending list with these figures.

20.9 Block runs shortened by design
-----------------------------------

Every lane, model and logic bench makes its corner's block runs, about a
dozen times in a CI run. The clock run swept slicer 0's input step through
72 cycles, from 24 ps before to 47 ps after each source edge in 1 ps steps,
although the decision flips 12 to 18 ps after the edge at the four corners
(insertion delay plus aperture). The run now sweeps the same window twice
(commit b834534):

- A coarse sweep of 12 cycles, at -24 ps and every 7 ps up to 46 ps, then
  47 ps, finds the last offset caught and the first missed. Both ends of
  the window stay in it, so an aperture outside the window fails as before.
- A fine sweep in 1 ps steps, from 1 ps before the last caught offset to
  1 ps past the first missed one, gives the aperture from 10 cycles.

Consecutive steps alternate in direction, and the coarse step is odd, so
each offset keeps the direction that it had in the single sweep (rising at
even offsets). Every fine cycle but the first therefore follows the same
step 125 ps earlier as in the single sweep, and the input crossings against
the clock pin agreed with the single sweep's to 0.00011 ps at tt. Where the coarse sweep's longer
history moved a decision by more than the 1 ps guard, the flip would fall
outside the fine sweep, and the run fails with "aperture lies outside the
swept offsets" (unit tests at both ends). Monotonic decisions are checked
at the 22 offsets of the two sweeps instead of all 72. The insertion delay
and skew are medians over the clock edges of both sweeps. Each sweep's
first clock edge comes 0.1 ns after the operating point in place of 0.5 ns,
since nothing moves before it, and with either start every printed digit
of the three figures was the same at tt.

The PRBS and transfer runs send their first symbol 0.2 ns after the
operating point in place of 1 ns (commit 70a3054). The pulse fit reads no
sample before the 32 fill symbols, and the PRBS run's slicer-input samples
at tt moved by at most 0.00006 mV. The lane keeps its own start of 1 ns,
since an earlier start moved its figures at the solver's noise (section
20.2), and its capture wait already ends 0.12 ns after the last capture.
The settling run was left as it is. Its idle start is 1 ns of its 46 ns,
and a shorter run would move the final value that its settling time is
read against.

Table 48 gives the CPU time and figures of each run before (commit
9d3c84f) and after (commits b834534 and 70a3054), on the schematic. CPU
time is user and system time from ``/usr/bin/time -v`` or the run's own
resource count, on core 6 with ``COWLRX_WORKERS=1``. A run alone is the
operating point, DAC maps and that run from ``BlockRuns`` at one corner,
and its CPU time is that run's own. The model bench is ``signoff sim
signoff/cowlrx.toml model --corner C``, whose clock runs' time is the span
of their run folders. The clock runs alone at ss_hot, ss_cold and ff_cold
shared core 6 with two or three other runs, which adds to their CPU time.
The other seven cores ran other work throughout, and the same run moved by
10 to 20% between repeats, so only the clock run's cut is larger than that
spread.

.. list-table:: Table 48. Block runs and the model bench, before and after
   :header-rows: 1
   :widths: 24 10 22 44

   * - Run
     - Corner
     - CPU before, after (s)
     - Figures before, after
   * - Clock run alone
     - tt
     - 98.5, 39.0
     - insertion 8.98912, 8.98912 ps; skew 0.014775, 0.0147667 ps;
       aperture 5.50168, 5.5017 ps
   * - Clock run alone
     - ss_hot
     - 100.0, 52.4 (shared core)
     - insertion 10.6791, 10.6791 ps; skew 0.00764935, 0.00765095 ps;
       aperture 6.8377, 6.83771 ps
   * - Clock run alone
     - ss_cold
     - 87.6, 43.7 (shared core)
     - insertion 9.6179, 9.6179 ps; skew -0.00991959, -0.0099248 ps;
       aperture 7.90295, 7.90296 ps
   * - Clock run alone
     - ff_cold
     - 108.6, 32.7 (shared core)
     - insertion 7.72935, 7.72935 ps; skew 0.00615313, 0.00614406 ps;
       aperture 4.7318, 4.73183 ps
   * - Clock runs in the model bench
     - tt
     - 73.5, 31.6 (18.9 coarse, 12.7 fine)
     - as the run alone
   * - PRBS run alone, 8 dB
     - tt
     - 47.8, 40.0
     - samples within 0.00006 mV
   * - Transfer run alone
     - tt
     - 31.4, 29.3
     - gain 1.16374654, 1.16374654
   * - Model bench
     - tt
     - 324.2, 295.9; on a repeat 289.8, 269.3
     - 83 of 104 unchanged, the rest as below
   * - Model bench
     - ss_cold
     - 323.4, 293.4
     - 92 of 104 unchanged, the rest as below
   * - Lane bench (clock runs 106.4, 43.3)
     - tt
     - 837.1, 717.6
     - 82 of 89 unchanged, the rest as below

At the README's 0.01 ps every clock figure is the same at all four
corners, the insertion delay is the same to every printed digit, and the
aperture moved by at most 0.00003 ps.

The clock run made 2408 time points in place of 6373, the PRBS run 6035 in
place of 6435 and the transfer run 6090 in place of 6490. The model
bench's clock runs took 42 s less at tt, and a lane or logic bench, which
makes the same clock run, saves about as much. Against the runs before,
the model bench at tt moved no figure other than the skew by more than
0.004% (``dc_mv`` -0.721299 against -0.72132 mV), and of its rows only
``eye_width_10db`` moved, 0.323575 against 0.323573 UI. At ss_cold none
moved by more than 0.002% (``threshold_fit_residual_mv`` 2.73858 against
2.73862 mV), and no row's value moved. The skew, a difference of two
medians near zero, moved by 0.000008 ps at tt and 0.000005 ps at ss_cold.
The lane at tt (``signoff sim signoff/cowlrx.toml lane --corner tt``) wrote
the same deck before and after, so its trained codes, eyes and errors did
not move. Of its 89 figures 82 were unchanged, and the model's agreement
figures moved with the model (``model_agreement`` 5.03886 against 5.03879%,
``model_level_means`` 0.920643 against 0.920614 mV, ``model_eye_centres``
2.41292 against 2.41288 mV).

20.10 CI with the settled slicer bench and the shorter runs
-----------------------------------------------------------

This step made the slicer bench and the threshold map start from settled
references (section 3.10), gave each mismatch seed its own gain stage
(section 8.12), held the clocks through the reset test (section 19.4) and
printed the CTLE's bias current at start-up (section 16.6). It also took
CPU time out by design:

- The flow pads every cell by one site in detailed placement and leaves out
  the final report's IR drop analysis and pictures (section 14.11), and its
  bench runs OpenROAD on at most two threads, since eight threads beside
  the other benches took 3135 CPU s in the CI run of commit 56fe30c against
  2144 to 2239 s on one or two.
- The clock block run sweeps the aperture window coarsely and then in 1 ps
  steps about its flip, and the PRBS and transfer runs start 0.8 ns sooner
  (section 20.9).
- The mismatch bench's trimmed and trim-end searches start nearer their
  answers and end on the same last steps (section 8.12).
- The slicer bench reads its resolution from a shorter run and its fine
  ramps are 3.6 ns long, which pays for its settling runs (section 3.10).

The threshold map's 5 ns of settling adds about a fifth to its run in every
lane, model and logic bench.

Table 21 gains the CI run of commit 2422ee2, ``.ci/run`` on a fresh clone
with an empty HOME, pinned to two cores (``taskset -c 0,1``) under
``/usr/bin/time -v``, while ``make wires2x`` on four jobs, the lanes with
mismatch and a helper's runs kept the other six cores busy. It took 6941 s
(115.7 minutes) of wall time and 225.6 CPU minutes. The rows took 6261 s,
with 49 of 54 items passed and only the five crosstalk rows open, and the
faults 444 s. Three faults were caught, and the CTLE zero fault's patch no
longer applied (section 17.2), so the run ended SIGNOFF FAIL and the
model bench's two reruns for that fault were not made. Made again, the
patch failed ``eye_width`` at both slow corners in reruns of 299 and 345
CPU s (``signoff run --only faults``, commit a881f39), so a whole run would
take about 236 CPU minutes and about 121 minutes on two cores. Table 49
gives each bench's CPU time in that run, from the ``cpu_seconds`` that each
command bench prints. The deck benches print none, and their share is the
run's total less the command benches.

.. list-table:: Table 49. CPU time by bench in the two-core CI run of commit 2422ee2
   :header-rows: 1
   :widths: 28 16 30 26

   * - Bench
     - Runs
     - CPU a run (s)
     - CPU in CI (min)
   * - lane
     - 4
     - 717 (ss_hot) to 767 (ff_cold)
     - 49.8
   * - slicer_mismatch
     - 4
     - 533 (ff_cold) to 750 (tt)
     - 42.6
   * - flow
     - 1, and 1 for a fault
     - 2590 (two threads), 337 for the fault
     - 43.2, and 5.6 for the fault
   * - model
     - 4, and 2 for a fault
     - 276 to 348; the fault's two reruns were not made
     - 20.6, and about 10.7 for the fault in a whole run
   * - clock_mismatch
     - 4
     - 158 to 190
     - 11.5
   * - logic
     - 1, and 1 for a fault
     - 262, 281 for the fault
     - 4.4, and 4.7 for the fault
   * - deck benches, build, lint and unit tests
     -
     -
     - 43.3, the rest of the run's 225.6

Against the two-core run of commit 98ff580 (8257 s, 269.1 CPU minutes,
section 20.6), this run took 22 minutes and 44 CPU minutes less, on the
slice and logic of section 20.8 and the cuts above, but it still misses
every part of the aim. A whole run on two cores comes to about 121 minutes,
over CI's hard limit of 120, while the machine's other cores are busy. The
lanes, the mismatch bench and the flow take 141 of its CPU minutes, and
each is set by device evaluation or routing that no further trim of this
step reached. The 8-core time was not measured again in this step, and
``ci-time`` stays on the pending list with these figures.

20.11 CI with the mended calibration short
------------------------------------------

This step added the slicer inputs with ``cal`` high to the mismatch bench
(one more operating point and ac run of the 16 gain stages, in the deck
that was already there) and to the lane (a front-end run of one PRBS7
period with ``cal`` high, 32 to 46 s a corner), and four switches to the
gain stage. Table 60 gives each bench's CPU time in the CI run of commit
dc9913e, ``.ci/run`` on a fresh clone with an empty HOME on 8 cores with
nothing else running, under ``/usr/bin/time -v``. It took 1180 s (19.7
minutes) of wall time and 112.1 CPU minutes, ended SIGNOFF OPEN with only
the five crosstalk rows open, and caught all four faults. A run of commit
ff10420 in the same way, with the same benches and figures, took 1307 s and
123.2 CPU minutes, which is the spread between two quiet runs here. Both
are within the 140 CPU minutes and 30 minutes that CI is budgeted on 8
cores, so ``ci-time`` left the pending list. The two-core time was not
measured in this step, and the last quiet two-core run, of commit 60665c5,
took 3110 s.

.. list-table:: Table 60. CPU time by bench in the 8-core CI run of commit dc9913e
   :header-rows: 1
   :widths: 28 16 30 26

   * - Bench
     - Runs
     - CPU a run (s)
     - CPU in CI (min)
   * - lane
     - 4
     - 334 (ss_hot) to 354 (ff_cold)
     - 22.9
   * - slicer_mismatch
     - 4
     - 228 (ff_cold) to 308 (tt)
     - 18.5
   * - model
     - 6, and 2 for a fault
     - 134 to 147, 156 and 164 for the fault
     - 14.3, and 5.3 for the fault
   * - flow
     - 1, and 1 for a fault
     - 833 (two threads), 197 for the fault
     - 13.9, and 3.3 for the fault
   * - clock_mismatch
     - 4
     - 75 to 87
     - 5.5
   * - frontend
     - 8, and 4 for a fault
     - 22 to 26, 26 to 29 for the fault
     - 3.2, and 1.9 for the fault
   * - logic
     - 1, and 1 for a fault
     - 133, 156 for the fault
     - 2.2, and 2.6 for the fault
   * - deck benches, build, lint and unit tests
     -
     -
     - 18.6, the rest of the run's 112.1

Against the quiet 8-core run of commit 60665c5 (100.4 CPU minutes, 274 to
309 s a lane corner and 128 to 135 s a model point), the lane takes about
50 s more a corner, most of it the run with ``cal`` high, and the model
bench up to 12 s more a point.
