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
   * - ctle_boost
     - at least 6 dB
     - 7.5217
     - 6.4492
     - 8.3559
     - 10.758
   * - return_loss
     - at least 10 dB
     - 14.64
     - 14.655
     - 14.494
     - 11.994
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
     - 0.0142
     - 0.0192
     - 0.7771
   * - frontend_rlm
     - at least 0.85
     - 0.9733
     - 0.95918
     - 0.94643
     - 0.94868
   * - ctle_boost_fast_passives
     - at least 6 dB
     - 7.5217
     - 6.4492
     - 8.3559
     - 10.758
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
     - 37.311
     - 39.516
     - 29.71
     - 24.898
   * - slicer_resolution_p200
     - at most 50 ps
     - 34.795
     - 39.119
     - 29.327
     - 24.66
   * - slicer_resolution_m200
     - at most 50 ps
     - 35.029
     - 39.154
     - 29.484
     - 24.758
   * - slicer_resolution_p300
     - at most 50 ps
     - 33.368
     - 38.24
     - 28.676
     - 24.39
   * - slicer_resolution_m300
     - at most 50 ps
     - 33.654
     - 38.264
     - 28.832
     - 23.194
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
     - 27.955
     - 27.975
     - 17.225
     - 17.215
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


The CTLE's boost is lowest at ss_hot_fast_rc, 6.45 dB against 6 dB, and the
input pair's VDS with the far end high is lowest at ff_hot_low_vdd with the
slow passives of its row, 65.1 mV against 60 mV. The DAC's settling, 28.0 ns
against 30 ns at the slow crossings, is the slimmest margin of the blocks
after the front end.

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
current follows about 1/Rdeg, and its zero is a pair of inverted
transistors (design notes, section 16.5). The four rows of the project's
own that hold the crossings in every sign-off run are met, and Table 4
lists them with their figures from Table 3.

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
     - 6.4492 dB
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

6 Commands
==========

Every figure of sections 3 and 5 came from one whole run of ``make
crossed`` at commit fe01cf4, pinned to two cores of a machine shared with
other runs:

.. code-block:: sh

   taskset -c 2,3 make crossed JOBS=2

It took 21.4 minutes of wall time and 35.0 minutes of CPU time, and the
script exited with 0. For each crossing and bench it runs a command of the
form

.. code-block:: sh

   signoff sim signoff/cowlrx.toml frontend --corner ff_cold -j 1 \
       --at rscale=1.15 --at cscale=1.10 --out build/crossed/ff_cold_slow_rc/frontend

with the corner and settings of Table 1, less those that the deck does not
name. The summary lists the sixteen commands with their exit codes below
its tables.
