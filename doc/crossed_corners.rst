.. ---------------------------------------------------------------------------
.. crossed_corners.rst    block benches at the crossed corners
.. ---------------------------------------------------------------------------

===============
Crossed corners
===============

Every figure below is from the schematic (transistors, no layout).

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
``demux_timing``. ``python -m cowlrx.crossed --jobs N`` runs the sixteen
through ``signoff sim``, N at a time, and writes the table of section 3 to
``build/crossed/table.md``. Each run is judged against its bench's rows as
the sign-off configuration states them.

``signoff sim`` refuses an ``--at`` parameter that the deck itself does not
name. The ``slicer`` and ``demux_timing`` decks and their cells hold no
resistor or capacitor that rscale or cscale scales, so their runs at the
passive crossings are the runs of the corner they start from. The
``slicer_dac`` deck names ``rscale`` (its common-mode source) but not
``cscale``, which only its cell uses, so its runs keep the cscale of their
corner. Section 4 gives the DAC at the full crossing, run outside signoff
with both parameters set.

3 Results
=========

Table 2 gives each row of the four benches at each crossing. A value marked
"misses" fails its row. A row that the configuration holds at named corners
only is held at a crossing that starts from one of them, and elsewhere its
value is marked "not held". The ``startup_error_mv`` figure of the front end,
which no row holds yet, was 0.007, 0.016, 0.022 and 0.59 mV in the order of
the columns. The front end ran with the CTLE's 240 fF CS and its
low-frequency shelf.

.. list-table:: Table 2. Rows of the block benches at the crossings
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
     - 5.729 (misses)
     - 5.064 (misses)
     - 5.653 (not held)
     - 8.756 (not held)
   * - return_loss
     - at least 10 dB
     - 14.79
     - 14.80
     - 14.74
     - 12.19
   * - ctle_vds_in
     - at least 60 mV
     - 135.0
     - 134.0
     - 90.25
     - 56.50 (misses)
   * - ctle_vds_tail
     - at least 80 mV
     - 157.9
     - 187.6
     - 218.6
     - 198.9
   * - ctle_vds_far_high
     - at least 60 mV
     - 110.8
     - 113.8
     - 75.98
     - 56.50 (misses)
   * - frontend_rlm
     - at least 0.85
     - 0.9655
     - 0.9447
     - 0.9204
     - 0.8952
   * - slicer_resolution_thr0
     - at most 50 ps
     - 31.72
     - 36.03
     - 26.39
     - 20.56
   * - slicer_resolution_p200
     - at most 50 ps
     - 31.34
     - 36.59
     - 26.93
     - 20.98
   * - slicer_resolution_m200
     - at most 50 ps
     - 31.28
     - 36.60
     - 27.01
     - 20.88
   * - slicer_resolution_p300
     - at most 50 ps
     - 30.72
     - 36.67
     - 27.13
     - 20.96
   * - slicer_resolution_m300
     - at most 50 ps
     - 30.74
     - 36.66
     - 27.19
     - 20.96
   * - threshold_range_top
     - at least 470 mV
     - 479.6
     - 479.3
     - 479.4
     - 530.2
   * - threshold_range_bottom
     - at most -470 mV
     - -483.5
     - -483.5
     - -483.2
     - -534.1
   * - trim_range_top
     - at least 50 mV
     - 88.11
     - 87.69
     - 88.27
     - 98.17
   * - trim_range_bottom
     - at most -50 mV
     - -91.36
     - -91.43
     - -91.26
     - -100.8
   * - dac_settling
     - at most 30 ns
     - 17.66
     - 17.68
     - 14.53
     - 19.59
   * - demux_order
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - demux_setup
     - at least 15 ps
     - 43.33
     - 48.58
     - 40.11
     - 34.88
   * - demux_hold
     - at least 10 ps
     - 45.74
     - 40.80
     - 49.38
     - 54.59

The slicer and the demultiplexers meet every row at every crossing, and the
DAC meets its rows with margin. The front end misses the CTLE's boost at
both slow crossings and its input-pair headroom at ff_cold with slow
passives, which section 5 takes up.

4 DAC at the full crossing
==========================

Table 3 gives the DAC at the three passive crossings with both rscale and
cscale set, from ``benches/slicer_dac.sp`` run on ngspice through the
helpers of ``cowlrx.spice`` with a corner header whose rscale and cscale
were replaced. Every row holds. The 15% lower ladder resistance gives the
drivers' on-resistance a larger share of each leg, which raises the DNL at
ss_hot to 0.22 LSB and moves code zero by 0.63 mV, and the slower
capacitors at ff_cold stretch the settling from 19.6 to 23.8 ns.

.. list-table:: Table 3. DAC figures with both passive parameters set
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss_cold_fast_rc
     - ss_hot_fast_rc
     - ff_cold_slow_rc
   * - thr_max_mv
     - 479.6
     - 479.3
     - 530.3
   * - thr_min_mv
     - -483.5
     - -483.5
     - -534.1
   * - trim_max_mv
     - 88.11
     - 87.69
     - 98.17
   * - trim_min_mv
     - -91.36
     - -91.43
     - -100.8
   * - settle_ns
     - 14.53
     - 14.55
     - 23.77
   * - dnl_max_lsb
     - 0.100
     - 0.223
     - 0.129
   * - zero_code_mv
     - -0.275
     - -0.631
     - 0.420
   * - out_cm_error_mv
     - 0.655
     - 1.286
     - 0.860

5 Misses
========

All the misses are the CTLE's, and the CTLE is not changed here. The
figures below come from a copy of the front-end deck's operating point, AC
and DC runs with the CTLE's RS, CS and RL made parameters, run through
``signoff sim`` at the crossing.

The boost falls to 5.06 dB at ss_hot and 5.73 dB at ss_cold with fast
passives. The fast transistors at 105 C give 5.65 dB, where the row, held
at the slow corner, does not apply. RS at 0.85 of its value lowers the
largest boost, 1 + gm RS / 2, and the zero of RS and CS moves up by 30%, so
less of that boost is reached by 8 GHz. At the ss_hot
crossing a larger CS restores it without touching the DC gain, 5.65 dB at
300 fF and 6.05 dB at 360 fF, but CS was lowered to 240 fF to keep the
undershoot 2 to 3 UI out small, so the two needs meet in the CTLE's sizing.

The input pair's VDS falls to 56.5 mV at ff_cold with slow passives, in
both the matched and the far-high cases, because RL at 1.15 times its value
drops the output common mode while the fast cold pair's small VGS keeps its
sources high. With the CTLE before its shelf, RL of 140 ohm gave 62.4 mV
there but cost 0.55 dB of DC gain at ss_hot, where the pad-to-slicer gain
is already close to its floor of 1.0, so the two rows pull RL in opposite
directions.

Both stay misses until the CTLE is revisited. The project's rows
``ctle_boost_fast_passives`` (``frontend.ctle_boost_db`` at ss_hot and
ss_cold with ``at = {rscale = 0.85, cscale = 0.90}``) and
``ctle_vds_in_slow_passives`` (``frontend.ctle_vds_in_min_mv`` at ff_cold
with ``at = {rscale = 1.15, cscale = 1.10}``) hold the two cases in every
sign-off run, and both stand in ``signoff/pending``. The far-high VDS at the
same crossing, 56.5 mV, has no row of its own yet.

6 Commands
==========

The rows of section 3 came from two runs, the front end's from the second,
once the CTLE had its present CS:

.. code-block:: sh

   build/venv/bin/python -m cowlrx.crossed --jobs 3
   build/venv/bin/python -m cowlrx.crossed --jobs 3 --benches frontend

Each runs, for each crossing and bench, a command of the form

.. code-block:: sh

   signoff sim signoff/cowlrx.toml frontend --corner ss_hot -j 1 \
       --out build/crossed/ss_hot_fast_rc/frontend --at rscale=0.85 --at cscale=0.9

with the corner and settings of Table 1, less those that the deck does not
name. The list of the sixteen commands is written below the table in
``build/crossed/table.md``.

A later whole run, ``make crossed`` with two jobs at commit bf8f8aa, gave
the same figures for every row of Table 2.
