.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

============
Design notes
============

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
