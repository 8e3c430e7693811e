.. ---------------------------------------------------------------------------
.. crossed_corners.rst    block benches at the crossed corners
.. ---------------------------------------------------------------------------

===============
Crossed corners
===============

Every figure below is from the schematic (transistors, no layout), as
``signoff sim`` printed and judged it.

1 Crossings
===========

The four corners of the sign-off table pair slow transistors with slow
passives and fast transistors with fast passives, at one supply each. The
specification lets the supply run from 0.665 to 0.735 V, the temperature
from -40 to 105 C, rscale from 0.85 to 1.15 and cscale from 0.90 to 1.10,
each on its own. Table 1 lists the four crossings run here, each as a corner
of the table with some of its settings changed.

.. list-table:: Table 1. Crossings and the corners they start from
   :header-rows: 1
   :widths: 20 15 10 10 10 10 25

   * - Crossing
     - Transistors
     - Temp (C)
     - Supply (V)
     - rscale
     - cscale
     - Run as
   * - ss_cold_fast_rc
     - slow
     - -40
     - 0.665
     - 0.85
     - 0.90
     - ss_cold with rscale and cscale set
   * - ss_hot_fast_rc
     - slow
     - 105
     - 0.665
     - 0.85
     - 0.90
     - ss_hot with rscale and cscale set
   * - ff_hot_low_vdd
     - fast
     - 105
     - 0.665
     - 0.85
     - 0.90
     - ff_cold with temp and vdd set
   * - ff_cold_slow_rc
     - fast
     - -40
     - 0.735
     - 1.15
     - 1.10
     - ff_cold with rscale and cscale set

At 105 C the fast transistors keep the fast passives of ff_cold, which
give the CTLE less boost than nominal passives would.

2 Runs
======

Each block's shortest sign-off bench runs once at each crossing:
``frontend`` (with its start-up run), ``slicer``, ``slicer_dac`` and
``demux_timing``. ``make crossed`` calls ``python -m cowlrx.crossed``,
which runs the sixteen through ``signoff sim`` at the crossing's corner,
with one ``--at`` for each setting. The tool judges every row of the bench
there and leaves its verdicts in ``spec/table.md`` and ``spec/values.csv``
of the run's folder under ``build/crossed``. The script collects them into
``build/crossed/summary.md``, and a run folder that is missing or cannot be
read fails the target.

``--corner`` puts every row of a bench at the crossing, also a row that the
configuration holds at named corners only, such as ``ctle_boost`` at the
slow corners. ``--at`` replaces a row's own ``at`` of the same parameter
and adds to its others. The rows that hold the crossings at slow and fast
passives are therefore run at ff_hot_low_vdd with their own rscale and
cscale, at 105 C and 0.665 V.

``signoff sim`` refuses an ``--at`` parameter that the deck itself does not
name. The ``slicer`` and ``demux_timing`` decks and their cells hold no
resistor or capacitor that rscale or cscale scales, so their runs at the
passive crossings are the runs of the corner they start from. The
``slicer_dac`` deck names ``rscale`` (its common-mode source) but not
``cscale``, which only its cell uses, so its runs keep the cscale of their
corner.

3 Results
=========

Table 2 gives every row that the tool did not pass, with the point at which
it found the worst value. Each value in it was missed, and "not measured"
marks a figure that the tool would not judge.

.. list-table:: Table 2. Rows not passed at the crossings
   :header-rows: 1
   :widths: 18 30 14 14 24

   * - Crossing
     - Row
     - Limit
     - Worst
     - Where
   * - ss_cold_fast_rc
     - ctle_boost
     - at least 6 dB
     - 5.7253 dB
     - ss_cold, rscale 0.85, cscale 0.9
   * - ss_cold_fast_rc
     - ctle_boost_fast_passives
     - at least 6 dB
     - 5.7253 dB
     - ss_cold, rscale 0.85, cscale 0.9
   * - ss_cold_fast_rc
     - frontend_startup
     - at most 2 mV
     - not measured
     -
   * - ss_hot_fast_rc
     - ctle_boost
     - at least 6 dB
     - 5.0606 dB
     - ss_hot, rscale 0.85, cscale 0.9
   * - ss_hot_fast_rc
     - ctle_boost_fast_passives
     - at least 6 dB
     - 5.0606 dB
     - ss_hot, rscale 0.85, cscale 0.9
   * - ss_hot_fast_rc
     - frontend_startup
     - at most 2 mV
     - not measured
     -
   * - ff_hot_low_vdd
     - ctle_boost
     - at least 6 dB
     - 5.6501 dB
     - ff_cold, 105 C, 0.665 V
   * - ff_hot_low_vdd
     - ctle_boost_fast_passives
     - at least 6 dB
     - 5.6501 dB
     - ff_cold, 105 C, 0.665 V, rscale 0.85, cscale 0.9
   * - ff_hot_low_vdd
     - ctle_vds_far_high_slow_passives
     - at least 60 mV
     - 54.529 mV
     - ff_cold, 105 C, 0.665 V, rscale 1.15, cscale 1.1
   * - ff_hot_low_vdd
     - frontend_startup
     - at most 2 mV
     - not measured
     -
   * - ff_cold_slow_rc
     - ctle_vds_in
     - at least 60 mV
     - 56.503 mV
     - ff_cold, rscale 1.15, cscale 1.1
   * - ff_cold_slow_rc
     - ctle_vds_in_slow_passives
     - at least 60 mV
     - 56.503 mV
     - ff_cold, rscale 1.15, cscale 1.1
   * - ff_cold_slow_rc
     - ctle_vds_far_high
     - at least 60 mV
     - 56.503 mV
     - ff_cold, rscale 1.15, cscale 1.1
   * - ff_cold_slow_rc
     - ctle_vds_far_high_slow_passives
     - at least 60 mV
     - 56.503 mV
     - ff_cold, rscale 1.15, cscale 1.1

Every row in Table 2 is the front end's. The slicer, its DAC and the
demultiplexers pass every row at every crossing. Table 3 gives each row of
the four benches at each crossing, in the unit of its limit, with the
tool's verdict beside each value that it did not pass.

.. list-table:: Table 3. Rows of the block benches at the crossings
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - ss_cold_fast_rc
     - ss_hot_fast_rc
     - ff_hot_low_vdd
     - ff_cold_slow_rc
   * - ctle_boost
     - at least 6 dB
     - 5.7253 (missed)
     - 5.0606 (missed)
     - 5.6501 (missed)
     - 8.7537
   * - return_loss
     - at least 10 dB
     - 14.792
     - 14.798
     - 14.736
     - 12.194
   * - ctle_vds_in
     - at least 60 mV
     - 135.03
     - 133.98
     - 90.254
     - 56.503 (missed)
   * - ctle_vds_tail
     - at least 80 mV
     - 157.87
     - 187.6
     - 218.63
     - 198.91
   * - ctle_vds_far_high
     - at least 60 mV
     - 110.81
     - 113.83
     - 75.983
     - 56.503 (missed)
   * - frontend_startup
     - at most 2 mV
     - not measured
     - not measured
     - not measured
     - 0.5933
   * - frontend_rlm
     - at least 0.85
     - 0.96548
     - 0.94468
     - 0.92039
     - 0.89519
   * - ctle_boost_fast_passives
     - at least 6 dB
     - 5.7253 (missed)
     - 5.0606 (missed)
     - 5.6501 (missed)
     - 8.7537
   * - ctle_vds_in_slow_passives
     - at least 60 mV
     - 135.03
     - 133.98
     - 63.664
     - 56.503 (missed)
   * - ctle_vds_far_high_slow_passives
     - at least 60 mV
     - 110.81
     - 113.83
     - 54.529 (missed)
     - 56.503 (missed)
   * - slicer_resolution_thr0
     - at most 50 ps
     - 37.524
     - 39.663
     - 29.868
     - 25.073
   * - slicer_resolution_p200
     - at most 50 ps
     - 34.428
     - 38.632
     - 29.04
     - 23.985
   * - slicer_resolution_m200
     - at most 50 ps
     - 34.437
     - 38.442
     - 29.184
     - 24.057
   * - slicer_resolution_p300
     - at most 50 ps
     - 32.553
     - 37.504
     - 28.412
     - 23.032
   * - slicer_resolution_m300
     - at most 50 ps
     - 32.542
     - 37.549
     - 28.374
     - 23.024
   * - threshold_range_top
     - at least 470 mV
     - 479.59
     - 479.34
     - 479.41
     - 530.25
   * - threshold_range_bottom
     - at most -470 mV
     - -483.54
     - -483.54
     - -483.24
     - -534.12
   * - trim_range_top
     - at least 50 mV
     - 88.11
     - 87.69
     - 88.27
     - 98.17
   * - trim_range_bottom
     - at most -50 mV
     - -91.357
     - -91.432
     - -91.264
     - -100.75
   * - dac_settling
     - at most 30 ns
     - 17.655
     - 17.675
     - 14.525
     - 19.595
   * - demux_order
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - demux_setup
     - at least 15 ps
     - 43.638
     - 48.6
     - 40.242
     - 35.223
   * - demux_hold
     - at least 10 ps
     - 45.432
     - 40.788
     - 49.252
     - 54.248

The tool did not measure ``frontend_startup`` at three crossings, because
the start-up error there, 0.008, 0.016 and 0.0227 mV at ss_cold_fast_rc,
ss_hot_fast_rc and ff_hot_low_vdd, is so far below its 2 mV limit that the
tool takes it for a figure printed without its unit's prefix. At
ff_cold_slow_rc it measured 0.5933 mV. The frontend bench has since
declared the figure as printed (``as_printed``), so later runs judge it at
every crossing.

The front end and the DAC give the figures of the previous edition of this
report to the digits it printed, except the CTLE's boost, which is up to
0.004 dB lower. The slice has changed since that edition. The slicer has
8-fin input pairs and 32-fin drain capacitors for a longer integration
window, the clock buffer's first stage was doubled, and each net's wire
load now sits once, in the block that drives it. The slicer's resolution
times rose by 0.8 to 5.8 ps, to at most 39.7 ps at ss_hot_fast_rc against
50 ps, and the demultiplexers' setup and hold margins moved by at most
0.35 ps.

4 Passive settings that the decks do not name
=============================================

Because the ``slicer_dac`` deck does not name ``cscale``, no run of the
tool gives the DAC with both passive parameters of a crossing. Its runs at
ss_cold_fast_rc and ss_hot_fast_rc keep cscale at 1.10 and its run at
ff_cold_slow_rc keeps 0.90, the corner's values. The settling time is the
DAC figure that the capacitors set, and at ff_cold_slow_rc it stands at
19.595 ns against 30 ns with the corner's fast capacitors.

5 Misses
========

All the misses are the CTLE's, and the CTLE is not changed here. The
figures on its sizing below come from a copy of the front-end deck's
operating point, AC and DC runs with the CTLE's RS, CS and RL made
parameters, run through ``signoff sim`` at the crossing.

The boost falls to 5.06 dB at ss_hot and 5.73 dB at ss_cold with fast
passives, and the fast transistors at 105 C give 5.65 dB. RS at 0.85 of
its value lowers the largest boost, 1 + gm RS / 2, and the zero of RS and
CS moves up by 30%, so less of that boost is reached by 8 GHz. At the
ss_hot crossing a larger CS restores it without touching the DC gain,
5.65 dB at 300 fF and 6.05 dB at 360 fF, but CS was lowered to 240 fF to
keep the undershoot 2 to 3 UI out small, so the two needs meet in the
CTLE's sizing. In sign-off the boost is held at the slow corners, so the
5.65 dB of the fast transistors at 105 C is a miss of ``signoff sim`` at
the crossing, not of a sign-off row.

The input pair's VDS falls to 56.5 mV at ff_cold with slow passives, in
both the matched and the far-high cases, because RL at 1.15 times its value
drops the output common mode while the fast cold pair's small VGS keeps its
sources high. With the CTLE before its shelf, RL of 140 ohm gave 62.4 mV
there but cost 0.55 dB of DC gain at ss_hot, where the pad-to-slicer gain
is already close to its floor of 1.0, so the two rows pull RL in opposite
directions. With the far end high, fast transistors and slow passives at
105 C and 0.665 V leave less still, 54.5 mV, where the matched case keeps
63.7 mV.

The misses stay until the CTLE is revisited. Three rows of the project's
own hold those at the crossings of Table 1 in every sign-off run, and each
stands in the pending list. Table 4 lists them.

.. list-table:: Table 4. Rows that hold the crossed-corner misses
   :header-rows: 1
   :widths: 32 30 18 20

   * - Row
     - Figure
     - Corners
     - at
   * - ctle_boost_fast_passives
     - frontend.ctle_boost_db
     - ss_hot, ss_cold
     - rscale 0.85, cscale 0.90
   * - ctle_vds_in_slow_passives
     - frontend.ctle_vds_in_min_mv
     - ff_cold
     - rscale 1.15, cscale 1.10
   * - ctle_vds_far_high_slow_passives
     - frontend.ctle_vds_in_far_high_mv
     - ff_cold
     - rscale 1.15, cscale 1.10

No row holds the far-high VDS at 105 C and 0.665 V with slow passives,
which only the combined settings of ``make crossed`` reached.

6 Commands
==========

Every figure of sections 3 and 4, and those of section 5 at the crossings,
came from one whole run of ``make crossed`` at commit 79422e6, pinned to
one core:

.. code-block:: sh

   taskset -c 6 make crossed JOBS=1

It took 23.0 minutes of wall time and 22.9 minutes of CPU time. The script
exited with 1, as rows were missed. For each crossing and bench it runs a
command of the form

.. code-block:: sh

   signoff sim signoff/cowlrx.toml frontend --corner ff_cold -j 1 \
       --at rscale=1.15 --at cscale=1.10 --out build/crossed/ff_cold_slow_rc/frontend

with the corner and settings of Table 1, less those that the deck does not
name. The summary lists the sixteen commands with their exit codes below
its tables.
