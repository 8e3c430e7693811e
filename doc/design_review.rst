.. ---------------------------------------------------------------------------
.. design_review.rst    review findings of the receiver slice plan
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed by reading, before any circuit was drawn, and the
findings below were fixed in the plan. Table 1 gives each finding with its
failing case, its severity, the fix and the run that covers it. A run marked
"not yet built" belongs to a later step and is listed in ``signoff/pending``.

.. list-table:: Table 1. Findings of the first review
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On a run of +3 symbols one pad sits at VDD, and at ss_cold the CTLE
       input pair keeps only about 35 mV of VDS, so the outer levels compress
       where the model cannot see it.
     - blocks eye height at ss
     - CTLE budgeted at the settled outer levels (input VDS at least 60 mV,
       tail at least 80 mV, output common mode at least 0.47 V at ss). The
       model takes the transfer of CTLE and gain stage together.
     - ``frontend`` deck at every corner, in sign-off as the project's rows
       ``frontend_rlm``, ``ctle_vds_in`` and ``ctle_vds_tail``.
   * - R2
     - DC coupled, the gain stage's input sits at the CTLE's output common
       mode, which starves its PMOS half and breaks the linear-region tails.
     - blocks eye height
     - Series coupling capacitors, inputs biased at the stage's own trip
       point through large resistors, high-pass corner at most 1 MHz.
     - ``frontend`` deck: ``gain_stage_bias_offset_mv``; the lane at every
       corner.
   * - R3
     - One 4 GHz clock for both slicer phases leaves a 2 to 17 ps window at
       ss, and the clk180 group's symbol order flips with the corner.
     - blocks the PRBS rows
     - ``clk4g180`` is ``clk4g0`` retimed on the buffered clk180. The order
       is stated: the clk180 slicers' k-th symbol follows the clk0 slicers'
       k-th.
     - ``benches/demux_timing.sp`` at every corner, in sign-off as the
       project's rows ``demux_order``, ``demux_setup`` and ``demux_hold``;
       the lane's bit comparison in that order.
   * - R4
     - The threshold per code follows the common modes of the slicer's two
       pairs, and a 30 mV difference at ss_cold moves the upper threshold
       from 150 to about 214 mV.
     - blocks PRBS errors at ss_cold
     - The DAC's output common mode follows the gain stage's (``cm`` port).
       The code-to-threshold map is measured with the real DAC and slicer.
     - The block runs of the model, lane and logic benches at every corner:
       the DAC's bit weights by operating point on the gain stage's own
       common mode, and the slicer thresholds at six codes fed through the
       gain stage's measured output impedance. The lane compares level means
       and eye centres with the model (R10).
   * - R5
     - With a reference pair the outer slicers decide with about 200 mV on
       each pair, which is fully steered, so gain, resolution time and
       offset collapse.
     - risks PRBS errors at ss_cold
     - The slicer is specified at thresholds 0, +-200 and +-300 mV,
       resolving 2 mV within 50 ps at ss_cold.
     - ``benches/slicer.sp`` at every corner, in sign-off as the project's
       rows ``slicer_resolution_*``.
   * - R6
     - Offset calibration trims only the slicer, so the front end's offset
       makes the middle slicers err and lock times out.
     - risks training
     - Coupling capacitors block the CTLE's offset. Each middle threshold is
       centred on the ones count before lock, which accepts a bounded error
       count.
     - Logic bench cases ``offset_plus75`` and ``offset_minus75`` at tt, and
       the model bench's trainings with +-75 mV at every corner, whose
       longest time is the ``training_time`` row.
   * - R7
     - A 7-bit threshold code at 4 mV ends at 252 mV and clips the outer
       eyes at ff_cold, and saturation passes silently.
     - risks PRBS errors at ff_cold
     - Threshold 8-bit signed covering at least +-320 mV at every corner. A
       run that touches an end code is a failure.
     - ``benches/slicer_dac.sp`` at every corner, in sign-off as the
       project's rows ``threshold_range_top`` and ``threshold_range_bottom``.
       Logic bench case ``threshold_beyond_range``, which must end in the
       threshold step's failure.
   * - R8
     - A lock that times out prints a passing training time, so the 20 us row
       passes on a failed training.
     - lets a failure pass its row
     - The time is printed only when the sequencer reports done, otherwise
       the bench exits non-zero.
     - Unit test ``test_forced_lock_failure_prints_no_time`` of the model
       bench, and the logic bench case ``not_prbs7``.
   * - R9
     - A main cursor of 0.8 gives eyes of 23 to 39 mV and a width of 0.06 to
       0.19 UI at ss.
     - blocks eye width and height at ss
     - Equalised pulse with h0 at least 0.85 of its DC level, pad-to-slicer
       DC gain at least 1.0.
     - The model bench prints ``h0_share``, ``isi_share`` and every cursor
       at every corner. The lane prints each eye's height.
   * - R10
     - A model whose levels are 8% high passes the 20% agreement row yet
       trains the outer thresholds 12 mV outward.
     - risks PRBS errors at ss
     - Pulse response from a full-swing PAM4 run. The lane prints the
       largest error of the model's level means, eye centres and timing
       centre.
     - The lane prints ``level_mean_error_mv``, ``eye_centre_error_mv`` and
       ``timing_centre_error_ps`` at every corner, held at 5 mV, 5 mV and
       2 ps by the stretch rows ``model_level_means``,
       ``model_eye_centres`` and ``model_timing_centre``.
   * - R11
     - ``.noise`` of a clocked StrongARM gives zero or nonsense, so slicer
       noise is left out of the voltage budget.
     - costs eye width margin
     - A slicer noise bench that holds the integration-phase bias, printed
       as an estimate.
     - The model bench at every corner (``slicer_noise_mv_rms`` and
       ``frontend_noise_mv_rms``), and the unit tests of ``tests/test_noise.py``.
   * - R12
     - The lane repeats the model's steps before its deck, and a planted
       fault on a lane row reruns it at four corners, which reaches 105 to
       110 minutes on 2 cores.
     - risks the 120-minute limit
     - ``signoff run -j $(nproc)``, circuit faults aimed at frontend and
       model rows, 163 symbols a lane run (175 before the lane lost 12 flush symbols).
     - CI wall time recorded in the README.

2 Second review
===============

A second reading of the plan and the requirements raised three more cases.
Each was checked by the shortest run that shows it. Table 2 gives them with
their status. Its figures are from the schematic, from the CI sign-off run
named in the README and from the lane run named in the table.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Training must place an outer threshold at the largest pad-to-slicer
       gain (1.6 x 200 mV), plus the front end's 75 mV offset, plus 25 mV
       to see the eye's far edge: about 420 mV. A 3 mV step reaches only
       381 mV, so a good lane would fail training on an end code.
     - The threshold step was widened to 3.78 to 4.17 mV over corners, so
       the 8-bit code covers at least +-479 mV at every corner. The trim
       keeps its 3 mV step.
     - ``benches/slicer_dac.sp`` at every corner, in sign-off as the
       project's rows ``threshold_range_top`` and ``threshold_range_bottom``
       at 470 mV. The model bench trains with +-75 mV of front-end offset
       on each corner's own parameters.
   * - S2
     - The gain stage's coupling capacitors make a long run of one outer
       level decay toward the middle threshold, so a sender that idles on
       repeated words is misread. No data limit was stated.
     - A running-disparity limit for the payload, derived from the
       high-pass corner and the eye margin, stated in the datasheet, with a
       model case at that limit.
     - The model bench prints the high-pass corner's running-disparity
       limit for 5 mV of wander (``rd_limit_symbols``), the wander of PRBS7
       itself and the smallest budgeted eye at that limit
       (``eye_budgeted_rd_limit_mv``) at every corner. The rule itself goes
       into the datasheet, which is not yet written.
   * - S3
     - The link is DC coupled and the far driver's resistors go to its own
       supply. With the far end at 0.735 V and the receiver at 0.665 V both
       pads rise, and the CTLE's input pair loses VDS on the outer levels.
     - The bench driver has its own supply (``vdd_far``). The CTLE keeps
       73 mV of input-pair VDS at ss_cold with the far end at 0.735 V.
     - ``frontend`` deck: ``ctle_vds_in_far_high_mv``, held at 60 mV by
       the project's row ``ctle_vds_far_high``. The ss_cold lane with the
       far end at 0.735 V (``make lane CORNER=ss_cold VDD_FAR=0.735``) gave
       no error in 127 symbols and a 112.1 mV smallest eye with the first
       lane's circuits. With the present circuits and trained codes, the
       ss_hot lane with the far end at 0.735 V
       (``make lane CORNER=ss_hot VDD_FAR=0.735``) gave no error in 127
       symbols, a 133.7 mV smallest eye and a model error of 7.4 %, and the
       model bench there (``make model CORNER=ss_hot VDD_FAR=0.735``) gave a
       0.345 UI eye width and 3.75 us of training.

3 Review of the training step
=============================

Before the logic, the model and the corners were built, one more reading of
the plan and the first lane's figures raised five cases. Table 3 gives them
with their fixes and the runs that cover them. Its figures are from the
schematic and name their runs.

.. list-table:: Table 3. Cases of the review of the training step
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The first lane's outer levels reach +-452 mV at ss_cold, and with a
       +75 mV front-end offset the upper eye's far edge sits near 455 mV,
       beyond code +127 at 425.6 mV, so a good lane fails training.
     - The threshold step was widened to 3.78 to 4.17 mV over corners,
       which covers at least +-479 mV at every corner (section 3.6 of the
       design notes).
     - ``benches/slicer_dac.sp`` at every corner, in sign-off as the
       project's rows ``threshold_range_top`` and ``threshold_range_bottom``
       at 470 mV. The model bench's trainings with +-75 mV at every corner,
       whose longest time is the ``training_time`` row.
   * - T2
     - A stuck input never gives 64 ones, so it fails centring before lock,
       and a PRBS9 makes centring erratic, so neither reaches the lock
       time-out.
     - The stuck input expects the centring failure, and the lock time-out
       case sends PAM4 from x^7 + x^3 + 1, which is balanced and passes
       centring but never matches the checker.
     - Logic bench cases ``stuck_input`` and ``not_prbs7``.
   * - T3
     - A parameter file committed from one model run keeps a stale pulse and
       stale maps after the circuits change.
     - The logic bench lists every leaf block and makes its own block runs
       at tt through the sign-off header and netlist. Hand-made inputs
       serve unit tests only.
     - The logic bench.
   * - T4
     - Compared with a noise-free transistor eye, a budgeted model eye
       spends 15% of the ss_hot eye on the budget alone, and a closed
       transistor eye makes the percentage meaningless.
     - The figure compares the model's noise-free eye on the very symbols
       compared, at the lane's own sampling instants. The budgeted eye is
       printed apart, and a closed transistor eye prints no figure.
     - The lane at every corner (``model_agreement``), and the unit tests
       ``test_model_comparison_known_answer`` and
       ``test_closed_transistor_eye_prints_no_agreement``.
   * - T5
     - The gain stage's start-up run aborted at ss with the slicers as load,
       and every sign-off run starts from the operating point, so a stage
       that did not start would pass every row.
     - The abort is numerical, with held slicer latches balanced at the
       operating point, and the stage has one operating point (section 1.9
       of the design notes). The start-up run ramps the supplies over
       100 ns with the slicers held in reset.
     - The start-up run of ``benches/frontend.sp`` at every corner, in
       sign-off as the project's row ``frontend_startup`` (at most 2 mV).

4 Review of the layout step
===========================

On ASAP7 no analog block is drawn, so the layout step counts each net's wire
load once, doubles it, and proves the trim in a lane whose transistors carry
mismatch. Reading the slice, its benches and the model's budgets for that
step raised five cases. Table 4 gives them with their fixes and the runs
that cover them. Its figures are from the schematic or the model, and
``doc/margins.rst`` gives every row at 1x and 2x wire loads.

.. list-table:: Table 4. Cases of the review of the layout step
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - L1
     - ``rx_slice.sp`` put a second wire capacitor on the 33 nets between
       blocks and none on the slice's 88 input nets, so doubling ``cwire``
       would have quadrupled some loads and left others at zero.
     - One owner a net: the driving block, and for a net driven from outside
       the slice the block that receives it (section 9.1 of the design
       notes).
     - ``make wires`` and ``tests/test_wires.py``, which find exactly one
       wire capacitor on each of the slice's 1172 nets.
   * - L2
     - With mismatch on every transistor, a slicer offset beyond the aperture
       run's +-50 mV step stops the set-up runs, and one threshold map fitted
       over six slicers would absorb their offsets, so the logic would trim
       against the wrong figures.
     - Each slicer's offset is measured with its own DAC copy and handed to
       the logic with its own gain, and the aperture steps are centred on
       slicer 0's threshold (section 11 of the design notes).
     - ``make lane-mismatch`` and ``make wires2x`` for the trained lane at
       1x and 2x wire loads, and ``make lane-mismatch-untrimmed`` for the
       trims at zero, all at tt and outside CI (``doc/margins.rst``).
   * - L3
     - The voltage budget held 1.5 mV rms of slicer noise as a stated
       estimate, but the integration-phase run gives 4.8 mV at ss_hot, from
       a 7.7 ps window on 0.4 fF drains, which takes the 10 dB eye width to
       0.196 UI.
     - The noise runs feed the budget at every corner, and the slicer has a
       longer window from drain capacitors and wider pairs, with the
       reference pair neutralized against kickback (sections 10.1 and 10.2
       of the design notes).
     - The model bench at every corner (``slicer_noise_mv_rms``,
       ``frontend_noise_mv_rms``), the rows ``eye_width`` and
       ``eye_width_10db``, the slicer rows, and ``tests/test_noise.py``.
   * - L4
     - Under mismatch the clock buffer's phase skew reached 0.98 ps of 16
       seeds at ss_hot, against the timing budget's 1 ps for clk0 against
       clk180, with nothing left for doubled wires.
     - The buffer's first stage was doubled, which gives 0.66 to 0.85 ps
       over the corners (section 12 of the design notes).
     - The clock mismatch bench at every corner, in sign-off as the
       project's row ``clock_skew_mismatch`` (at most 1 ps).
   * - L5
     - The pad-to-slicer gain at ss_hot sits at 1.077, near the level
       budget's 1.0 floor, so a gain a little lower might close the eyes.
     - The model shows the eyes with the front end scaled to a gain of 0.95
       (section 13 of the design notes).
     - The model bench at the slow corners, in sign-off as the project's
       rows ``eye_height_gain_floor`` and ``eye_width_gain_floor``.

5 Review of the logic flow, faults and energy step
==================================================

The fourth step adds the logic's OpenROAD flow, four planted faults and the
energy split by block. Reading that step against the sign-off tool's rules
and CI's time raised the cases of Table 5.

.. list-table:: Table 5. Cases of the review of the fourth step
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - P1
     - A circuit slip that closes the eye makes the training fail, which
       fails the model bench's run by design, and a bench that stops is no
       catch for a planted fault.
     - The model-row fault is a slip that leaves the training working and
       moves the eye width (section 17.1 of the design notes).
     - The fault ``ctle_zero_both_sides`` on the row ``eye_width``, which
       replaced ``ctle_cs_whole_resistor`` when the CTLE's zero became a
       pair of inverted transistors (section 16.5 of the design notes).
   * - P2
     - Planted faults rerun their rows after the whole sign-off, so the
       model bench's six minutes a corner and the logic bench's five sit on
       CI's critical path after the lanes.
     - The block runs of each corner start as soon as the runs that they
       read have returned, on three workers.
     - ``tests/test_jobs.py``, and the model and logic benches' equal
       figures serial and concurrent. CI's wall time is in the README.
   * - P3
     - With one supply pin the termination's current, which the field books
       to the transmitter, can't be told from the slice's own, and a block
       wired to the wrong pin would still balance the sum.
     - One supply pin a block group, each metered in the lane, and a zero
       or missing current fails the bench.
     - The lane's ``energy_*`` figures at every corner, and the unit tests
       of the split in ``tests/test_measure.py`` and ``tests/test_blocks.py``.
   * - P4
     - ``rst_n`` also releases the divider, whose first clk2g edge can come
       39.6 ps after the release at ff_cold, while the reset tree over about
       900 registers takes 180 ps, so the recovery check missed by 61 ps.
     - The logic releases its reset through two flops on clk1g, and the
       retimed reset is timed as an ordinary clk1g path (section 14.2 of the
       design notes).
     - The flow rows ``setup_slack_slow`` and ``setup_slack_fast``, which
       include the recovery checks, and the Icarus reset test.
   * - P5
     - The logic's flow takes about 37 minutes on two cores, 24 of them in
       detailed routing, and its planted fault reruns it after the whole
       sign-off, so CI can't end within its 30-minute aim.
     - The flow threads over every core, and its planted fault runs with
       ``signoff run --release`` only. Neither brings CI within the aim
       (section 14.4 of the design notes).
     - CI's wall time, recorded in the README and in the pending list. D5
       in section 6 supersedes this case, and the flow's fault now runs in
       ordinary CI.

6 Review of the built slice
===========================

With every row of the specification met at every corner, the whole build
was read again (circuits, benches, model, logic, flow, configuration,
pending list and documents) against the CI run of commit 33e3e15, and some
cases were run. Table 6 gives the twelve cases with their fixes and the
runs that cover them. D1 and D4 are open and are taken by the later steps
of the release, and the table says so. D5 stays short of its aim (the CI
time on the pending list).

.. list-table:: Table 6. Cases of the review of the built slice
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - D1
     - One PRBS7 pattern feeds both the pulse fit and the lane's comparison
       on the same symbols, and the compression inverted in the fit is
       reapplied in the prediction, so ``model_agreement`` shows the fit's
       residual rather than the model's power to predict.
     - Open. The pulse is to be fitted on a block run of another pattern
       (PRBS9 or longer), and each eye's worst-case sequence run through
       the front end on transistors.
     - Open until then. ``model_agreement`` on the held-out pattern and a
       row of the project's own on the worst-case sequences will cover it.
   * - D2
     - The bench gives ``ibias`` a fixed 100 uA, so the CTLE's load drop,
       gm and zero follow ``rscale`` and ``cscale``, and the two crossed
       rows miss (5.06 dB of boost with fast passives at ss_hot, 56.5 mV
       of input-pair VDS with slow passives at ff_cold).
     - Every bench biases the CTLE from ``ctle_bias``, a beta multiplier
       of kit devices outside the slice whose current follows about
       1/Rdeg, with Rdeg a kit resistor (the datasheet's pin table gives
       the law and its spread). The CTLE's zero is a pair of inverted
       transistors, which follows the transistors and not ``cscale``, and
       its pair is ``nmos_lvt`` with 143 ohm loads and RS of 320 ohm
       (section 16.5 of the design notes).
     - The rows ``ctle_boost_fast_passives``,
       ``ctle_vds_in_slow_passives``, ``ctle_vds_far_high_slow_passives``
       and ``ctle_vds_far_high_hot_slow_passives`` in CI, met and off the
       pending list, and ``make crossed``.
   * - D3
     - ``threshold_range_*`` and ``trim_range_*`` hold the DAC output, but
       the slicer's threshold gain spreads from 0.72 to 1.36 over 16 seeds
       at ss_cold, and the lane with mismatch at ss_cold failed training
       at the threshold scans (code 2 on slicer 2).
     - The mismatch bench searches each seed's threshold at the slicer
       input at the end codes of both DACs. The DAC's common-mode loop,
       whose own offset an end code doubled at the slicer input and whose
       resistors took 14% of the range, is gone, and the ladders hold the
       outputs at vdd/2. The threshold gain now spreads 0.81 to 1.20
       (sections 8.6 to 8.8 and 8.10 of the design notes).
     - The rows ``threshold_range_input_top``, ``_bottom``,
       ``trim_range_input_top`` and ``_bottom`` at every corner in CI, and
       the lane with mismatch at tt and ss_cold, trained
       (``make lane-mismatch``, ``make lane-mismatch-ss-cold``,
       ``doc/margins.rst``).
   * - D4
     - The voltage budget leaves out baseline wander and supply ripple, and
       the timing budget's 0.2 ps rms of jitter comes from no stated
       requirement, so the printed error-rate estimates mean little.
     - Open. Clock-pin jitter and duty-cycle error as interface
       requirements, wander and ripple in the voltage budget, every term
       named and a bathtub plot.
     - Open until then.
   * - D5
     - CI took 187 CPU minutes, about 95 to 110 minutes on two cores
       against the hard limit of 120, and the logic's flow alone took 42.
     - The flow lost its zero-cycle crossing, its asynchronous resets and the
       cells that the router reaches only with violations, and maps for
       clk1g's period (section 14 of the design notes), which takes it from
       2392 to 1632 CPU seconds. The lane and five block runs stop once
       their last sample is taken, with every figure unchanged (section 20).
       The flow's fault now runs in ordinary CI, so the flow runs twice. A
       third attempt gave the front end's level transfer a 2 ps step, and
       tried cell padding in the flow, a stop before detailed routing and
       one worker a bench in CI, which were taken out again (sections 14.7,
       20.2 and 20.5). The benches other than the flow take about 137
       CPU minutes of a CI run and the flow's two runs about 56, so the 140
       CPU minutes need design work: a demultiplexer of fewer devices and a
       training datapath shared over the slicers (section 20.5).
     - The CI times recorded in the README. The 140 CPU minutes are not
       met after three recorded attempts, and ``ci-time`` on the pending
       list gives the measured figures.
   * - D6
     - ``rx_deser`` handed its clk2g captures to the clk1g registers on the
       edge that launches the next ones, held only by 539 hold buffers and
       a schematic skew figure.
     - The captures and the fill count pass through registers on the falling
       edge of clk2g, so the clk1g registers take data that changed 250 ps
       before their edge, and the SDC carries 4 ps of clock uncertainty from
       the clock mismatch bench (sections 14.3 and 14.6 of the design
       notes).
     - The flow rows (196.7 ps of hold slack on the crossing at the fast
       corner, 56 hold buffers left in all), and the logic bench and unit
       tests with the same words and latency.
   * - D7
     - ``tb/reset_tb.sv`` read the outputs 200 ps after release, while
       ``reset_sync`` still held every register.
     - Known decisions and register reads, and unknown output bits counted at
       every clk1g edge for 40 ns after release (section 19.2 of the design
       notes). A planted register without reset, applied to a copy, gives 64
       unknown bits.
     - ``reset_unknowns``, and the unit test of the planted register.
   * - D8
     - Offset, centring and scans have fixed lengths well inside their
       time-outs, so only the lock time-out could fire, and the bench never
       checked the failure code.
     - Each time-out is derived in ``rx_logic`` from its step's length and
       checked at elaboration, and each step waits for its input, so a
       stalled input reaches its time-out (section 19.1 of the design
       notes).
     - The logic bench's ten cases, three of them stalls that end in the
       offset, centring and scan time-outs, each checked for step, code and
       slicer, and the unit test of a settling count that exceeds its
       budget.
   * - D9
     - ``ctle_vds_far_high`` is 56.5 mV against 60 mV at the crossing of
       fast transistors with slow passives, and no row held it.
     - A row of the project's own at that crossing,
       ``ctle_vds_far_high_slow_passives``, on the pending list until the
       CTLE is mended (D2). The crossings run through the sign-off tool
       found the same input pair at 54.5 mV with fast transistors at 105 C,
       0.665 V and slow passives, now held by
       ``ctle_vds_far_high_hot_slow_passives`` and pending for the same
       reason.
     - Both rows in CI.
   * - D10
     - ``cowlrx/crossed.py`` parsed the configuration and judged each
       crossed figure against its row, which is the sign-off tool's work.
     - The crossings run through ``signoff sim --at``, and ``make crossed``
       prints the tool's own verdicts. The judge, its parser and their
       tests are gone.
     - ``make crossed`` and the rows with ``at``.
   * - D11
     - Where Verilator, Yosys or Icarus was missing, ``.ci/run`` installed
       Debian's Verilator 5.032 and a Yosys without ``read_slang``, which
       cannot run this logic, so CI failed later with an unclear message.
     - ``.ci/run`` checks for Verilator 5.036 or newer (cocotb's own
       minimum), Icarus 12 or newer and a Yosys with ``read_slang``, and
       stops with a message that names the tool and the version.
     - ``.ci/run``.
   * - D12
     - The slicer and mismatch benches drive the slicer through 800 ohm
       and its references through 2 kohm, where the blocks measure 130 to
       283 ohm and 31 to 42 kohm.
     - The slicer, mismatch and clock mismatch benches measure the gain
       stage's output network at their own corner and drive the slicer
       inputs through it, and the slicer bench drives its references
       through the DAC's network (section 8.5 of the design notes).
     - The slicer rows, ``offset_trimmed`` and ``clock_skew_mismatch``.

7 Review of the release work
============================

After the CTLE's bias generator and transistor zero, the DAC ranges at the
slicer input and the logic's handover and time-outs, the changes were read
again and lanes with mismatch were run on further seeds (commit 31dd115),
and the plan's changes that followed were read against the specification.
Table 7 gives the cases taken so far, with the runs that cover them. E4, E5
and F3 (training on every die and longer channels) stay open for the later
steps, and the table says so.

.. list-table:: Table 7. Cases of the review of the release work
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - E1
     - The inverted transistors of the CTLE's zero follow the transistor
       corner, not the passives, so with slow passives at ff_cold the eye
       width is 0.085 UI, and no row checks an eye at a crossing.
     - The zero is a bank of capacitors that follow ``cscale``, a fixed
       part and three switched sections, set by a 3-bit boost code. The
       logic's first training step times a replica RC twice against clk1g,
       with the comparator's inputs straight and swapped, and looks the code
       up from the summed count. Every bench makes its block runs at the
       code that the logic's step set on that corner's replica (design
       notes, sections 1.14 to 1.19, and 7).
     - ``eye_width_slow_passives`` (ff_cold, slow passives, 0.451 UI at
       code 1) and ``eye_width_fast_passives`` (ss_hot, fast passives,
       0.465 UI at code 6) in CI, with every CTLE row at every corner and
       crossing at the calibrated code, ``rc_cal_flip`` and the logic
       bench's calibration cases.
   * - E2
     - The slicer bench's ramps and the threshold map's first segment
       started from references that had not settled under the slicer's
       kickback, so an outer threshold drifted about 6 mV during its own
       ramp, and the doubled-wire run at ff_cold found no falling threshold
       at -300 mV.
     - Each working point of the slicer bench starts with a 12 ns run at a
       2 ps step, whose references are carried on to the end of their
       exponential by the network's own R and C, and every later run starts
       the references there. The threshold map runs its segments with the
       outermost codes last, after 5 ns of settling. Both agree with a
       25 ns hold within 0.1 mV (design notes, section 3.10), and section
       8.11 now gives the true cause.
     - The five slicer resolution rows at every corner in CI, with figures
       at ff_cold with doubled wires (26.12 to 28.13 ps), and the threshold
       map's fit residual (0.83 mV at tt against 1.53).
   * - E3
     - The range searches mismatched only the slicer and its DAC, while the
       gain stage's common mode spreads with about 4 mV sigma over seeds.
     - Each seed of the mismatch bench has its own mismatched gain stage,
       whose common mode and output network drive the slicer inputs in
       every search (design notes, section 8.12). Every range row holds
       without a change to the DAC, with 28.1 mV of margin at ss_hot.
     - The four ``threshold_range_input`` and ``trim_range_input`` rows
       at every corner in CI.
   * - E4
     - Lanes with mismatch on further seeds failed three times in ten at
       ss_cold and ff_cold.
     - Open. A sweep of dies, a level transfer that follows the measured
       one, a model that refuses a closed eye and, if the offsets need it,
       a front-end offset step.
     - Open until then.
   * - E5
     - The lane bench stops on a channel with 2.23 ns of flight time.
     - Open. The pulse window and the run's length follow the channel's
       delay.
     - Open until then.
   * - E6
     - The reset test ran the clocks through reset, so every synchronous
       reset acted before release, and the status outputs were undefined
       while ``rst_n`` was low.
     - The reset test holds clk2g and clk1g as the divider does and starts
       from unknown registers, with two real falls of ``rst_n``.
       ``cal``, ``word_valid``, ``done`` and ``fail`` are gated by the
       retimed reset, so they are low while ``rst_n`` is low, and the
       datasheet states that every other output is undefined until the
       first clk1g edge after release (design notes, section 19.4).
     - ``reset_unknowns``, and the unit tests of an ungated ``done`` and
       an ungated ``cal``.
   * - E7
     - The six demultiplexers held 948 of the lane's 1861 transistors and
       the six DACs 528, and ``thr_adapt`` was 57% of the logic's cells, so
       CI took 181.5 to 194.1 CPU minutes on its last quiet runs.
     - A demultiplexer of 68 transistors on 2 GHz phases from the divider,
       DAC legs driven from complementary code bits (60 transistors a DAC),
       a slice of 1163 transistors, one evaluate-and-check datapath shared
       over the six slicers, and low-Vt cells alone in the flow.
     - The CI times in the README and design notes, section 20.
   * - E8
     - Comments of the CTLE and the DAC, the ``ibias`` law and the start-up
       row said what was not true or could not see the bias generator.
     - True comments in ``ctle.sp`` (what the zero follows and why 11000
       fins, 0.89 mA a side at ss_hot) and ``slicer_dac.sp`` (common mode
       within 10 mV of vdd/2 without mismatch only). The datasheet's law
       carries its supply term, and the start-up run prints the CTLE's
       bias current (design notes, section 16.6). The constants of
       ``thr_adapt`` pass down as parameters (F4).
     - ``ctle_bias_startup`` (70 to 145 uA at every corner), which a
       generator held off fails at 0.04 uA. A broken start-up device alone
       is not caught, because the generator starts by itself during the
       100 ns supply ramp.
   * - F1
     - The design cuts alone leave CI over its budget, and the planted
       constraint slip pays for detailed routing.
     - The flow bench stops after global routing where a slack there is
       already negative, and prints it under its row with the stage named.
       Each bench prints its own CPU time where it is a command bench. The
       flow pads its cells for pin access and runs on at most two threads,
       the clock block run sweeps coarsely and then finely, and the slicer
       bench's settled ramps cost less than its old ones (design notes,
       sections 14.11, 20.9, 3.10).
     - The flow's planted fault in CI, and Tables 39 and 49 of the design
       notes. CI stays over its budget (``ci-time`` on the pending list).
   * - F2
     - No fixed zero holds both passive crossings, and a boost setting
       needs something in the logic to set it.
     - The boost code of E1, with its own failure codes (a sum outside
       140 to 280, a flip already changed at release, a time-out for a
       flip that never comes), a time-out derived from the table's largest
       sum and a register that adds a channel-loss offset to the code.
     - The logic bench's calibration cases (nominal, fast and slow passives,
       both ends of the table inside and outside, split counts, a flip
       stuck low and stuck high, the channel-loss offset), and the lane at
       each corner on the code that the logic set.
   * - F3
     - A trimmed current at the gain stage's 20 Mohm input node cannot
       correct its offset.
     - Open, with E4. The correction is to be a voltage at the bias
       resistors' low-impedance end.
     - Open until then.
   * - F4
     - The shared datapath adds an evaluate pass, which broke the centring
       budget at elaboration while ``rx_logic`` re-typed ``thr_adapt``'s
       constants.
     - Centring budget 1.2 us and scans 6.5 us, and ``rx_logic`` passes the
       search counts and the evaluate length to ``thr_adapt`` as
       parameters, so every derived time-out follows them.
     - The elaboration checks in Verilator, Icarus and Yosys, and the logic
       bench's nominal and stall cases.

8 Offset calibration on the built slice
=======================================

Run on what the slicers see with ``cal`` high, on mismatched gain stages
and with the far end sending PRBS7, the offset step gave the case of
Table 8.

.. list-table:: Table 8. Case of the offset calibration
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - K1
     - Shorting the gain stage's gates amplified its mismatch, and data
       passed the small short, so trims reached 74 mV.
     - Series switches cut the slicers off, tied to ``cm`` (design notes,
       section 1.20).
     - ``offset_trimmed``, ``offset_cal_input``, ``offset_cal_completes``,
       ``offset_cal_with_data``.
