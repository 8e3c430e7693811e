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
``frontend`` (with its RC calibration and start-up run), ``slicer``,
``slicer_dac`` and ``demux_timing``. ``make crossed`` calls ``python -m cowlrx.crossed``,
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
name. The ``slicer`` deck names ``rscale`` and ``cscale`` in the DAC's
output network that drives its references, so its runs take both. The
``slicer_dac`` and ``demux_timing`` decks name neither, though the DAC's
ladders and capacitors scale with both, so their runs at the passive
crossings are the runs of the corner they start from.

3 Results
=========

Every row of the four benches passed at every crossing, and each of the
sixteen runs exited with 0. Table 3 gives each row at each crossing, in the
unit of its limit.

.. list-table:: Table 3. Rows of the block benches at the crossings
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - ss_cold_fast_rc
     - ss_hot_fast_rc
     - ff_hot_low_vdd
     - ff_cold_slow_rc
   * - boost code set by the logic
     - Table 12 of the datasheet
     - 6
     - 6
     - 6
     - 1
   * - ctle_boost
     - at least 6 dB
     - 7.5051
     - 6.553
     - 7.627
     - 8.8358
   * - return_loss
     - at least 10 dB
     - 14.637
     - 14.644
     - 14.551
     - 12.114
   * - ctle_vds_in
     - at least 60 mV
     - 181.43
     - 158.89
     - 107.67
     - 99.731
   * - ctle_vds_tail
     - at least 80 mV
     - 109.41
     - 125.04
     - 150.99
     - 172.3
   * - ctle_vds_far_high
     - at least 60 mV
     - 150.75
     - 134.13
     - 89.1
     - 99.731
   * - frontend_startup
     - at most 2 mV
     - 0.0075
     - 0.0141
     - 0.0192
     - 0.7766
   * - ctle_bias_startup
     - at least 70, at most 145 uA
     - 102.45
     - 128.28
     - 130.89
     - 79.363
   * - frontend_rlm
     - at least 0.85
     - 0.97333
     - 0.95881
     - 0.94552
     - 0.94812
   * - ctle_boost_fast_passives
     - at least 6 dB
     - 7.5051
     - 6.553
     - 7.627
     - 8.8358
   * - ctle_vds_in_slow_passives
     - at least 60 mV
     - 181.43
     - 158.89
     - 81.878
     - 99.731
   * - ctle_vds_far_high_slow_passives
     - at least 60 mV
     - 150.75
     - 134.13
     - 65.116
     - 99.731
   * - ctle_vds_far_high_hot_slow_passives
     - at least 60 mV
     - 134.13
     - 134.13
     - 65.116
     - 65.116
   * - slicer_resolution_thr0
     - at most 50 ps
     - 37.3
     - 39.51
     - 29.704
     - 24.883
   * - slicer_resolution_p200
     - at most 50 ps
     - 34.308
     - 38.465
     - 29.029
     - 23.913
   * - slicer_resolution_m200
     - at most 50 ps
     - 34.315
     - 38.538
     - 29.06
     - 23.947
   * - slicer_resolution_p300
     - at most 50 ps
     - 32.435
     - 37.462
     - 28.254
     - 22.913
   * - slicer_resolution_m300
     - at most 50 ps
     - 32.439
     - 37.315
     - 28.286
     - 22.956
   * - threshold_range_top
     - at least 470 mV
     - 569.27
     - 569.05
     - 568.99
     - 629.2
   * - threshold_range_bottom
     - at most -470 mV
     - -573.7
     - -573.65
     - -573.52
     - -634.04
   * - trim_range_top
     - at least 50 mV
     - 88.47
     - 88.15
     - 88.25
     - 97.89
   * - trim_range_bottom
     - at most -50 mV
     - -91.23
     - -91.344
     - -91.281
     - -100.78
   * - dac_settling
     - at most 30 ns
     - 27.945
     - 27.965
     - 17.215
     - 17.205
   * - demux_order
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - demux_setup
     - at least 15 ps
     - 35.698
     - 38.986
     - 31.933
     - 28.484
   * - demux_hold
     - at least 10 ps
     - 49.612
     - 45.313
     - 52.874
     - 57.344

The CTLE's boost is lowest at ss_hot_fast_rc, 6.55 dB against 6 dB at the
code 6 that the logic set there, and the input pair's VDS with the far end
high is lowest at ff_hot_low_vdd with the slow passives of its row, 65.1 mV
against 60 mV. The DAC's settling, 28.0 ns against 30 ns at the slow
crossings, is the slimmest margin of the blocks after the front end.

The frontend bench makes the RC calibration at each run's own passives, and
the logic's step sets the code (datasheet, section 6.1). The fast-passive
crossings give a summed count of 152 and code 6, and ff_cold_slow_rc 252
and code 1. The rows at ff_hot_low_vdd that hold slow passives (1.15 and
1.10) ran at a count of 253 and code 1. The eye width at the two passive
crossings is the model bench's, which this report does not run. Its rows
``eye_width_slow_passives`` and ``eye_width_fast_passives`` hold it in
every sign-off run (0.451 UI at ff_cold with slow passives and 0.465 UI at
ss_hot with fast passives, design notes, section 1.19).

4 Passive settings that the decks do not name
=============================================

Because the ``slicer_dac`` deck names neither ``rscale`` nor ``cscale``, no
run of the tool gives the DAC with the passives of a crossing. Its runs at
ss_cold_fast_rc and ss_hot_fast_rc keep the slow corners' rscale of 1.15
and cscale of 1.10, and its run at ff_cold_slow_rc keeps ff_cold's 0.85 and
0.90. Settling follows the ladder's resistance and capacitance, so the runs
at the fast-passive crossings give the DAC's longest settling, 28.0 ns, and
the run at ff_cold_slow_rc a shorter one than those passives would.

5 Earlier misses
================

The previous edition of this report (``make crossed`` on commit 79422e6)
found the CTLE short at three crossings: 5.06 dB of boost at
ss_hot_fast_rc, 56.5 mV of input-pair VDS at ff_cold_slow_rc, and 54.5 mV
with the far end high at ff_hot_low_vdd with slow passives. Its bias then
came from a fixed 100 uA, so its load drop followed rscale while gm times
RS did not follow RS, and its zero capacitor followed cscale. Every bench
now biases it from a generator of kit devices outside the slice whose
current follows about 1/Rdeg (design notes, section 16.5). Its zero was
then a pair of inverted transistors, which followed the transistor corner
and not the passives and left the model's eye 0.085 UI wide at ff_cold with
slow passives. It is now a bank of capacitors that follow cscale, set by
the boost code that the logic's RC calibration finds (design notes,
sections 1.14 to 1.19). The six rows of the project's own that hold the
crossings in every sign-off run are met, and Table 4 lists them with their
figures from Table 3 and, for the eye widths, from the model bench.

.. list-table:: Table 4. Rows that hold the crossings in sign-off
   :header-rows: 1
   :widths: 32 22 16 18 12

   * - Row
     - Figure
     - Corners
     - at
     - Worst
   * - ctle_boost_fast_passives
     - frontend.ctle_boost_db
     - ss_hot, ss_cold
     - rscale 0.85, cscale 0.90
     - 6.553 dB
   * - ctle_vds_in_slow_passives
     - frontend.ctle_vds_in_min_mv
     - ff_cold
     - rscale 1.15, cscale 1.10
     - 99.731 mV
   * - ctle_vds_far_high_slow_passives
     - frontend.ctle_vds_in_far_high_mv
     - ff_cold
     - rscale 1.15, cscale 1.10
     - 99.731 mV
   * - ctle_vds_far_high_hot_slow_passives
     - frontend.ctle_vds_in_far_high_mv
     - ff_cold
     - 105 C, 0.665 V, rscale 1.15, cscale 1.10
     - 65.116 mV
   * - eye_width_slow_passives
     - model.eye_width_min_ui
     - ff_cold
     - rscale 1.15, cscale 1.10
     - 0.451 UI
   * - eye_width_fast_passives
     - model.eye_width_min_ui
     - ss_hot
     - rscale 0.85, cscale 0.90
     - 0.465 UI

6 Commands
==========

Every figure of sections 3 and 5, but the eye widths, came from one whole
run of ``make crossed`` at commit ef98cc9, pinned to one core of a machine
shared with other runs:

.. code-block:: sh

   taskset -c 5 make crossed JOBS=1

It took 31.5 minutes of wall time and 31.5 minutes of CPU time, and the
script exited with 0. For each crossing and bench it runs a command of the
form

.. code-block:: sh

   signoff sim signoff/cowlrx.toml frontend --corner ff_cold -j 1 \
       --at rscale=1.15 --at cscale=1.10 --out build/crossed/ff_cold_slow_rc/frontend

with the corner and settings of Table 1, less those that the deck does not
name. The summary lists the sixteen commands with their exit codes below
its tables.
