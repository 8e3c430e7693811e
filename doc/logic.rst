.. ---------------------------------------------------------------------------
.. logic.rst    training logic of the receiver slice
.. ---------------------------------------------------------------------------

==============
Training logic
==============

1 Design
========

The training logic takes the 24 slicer decisions of the analog slice on
clk2g, regroups them on clk1g and trains the six slicer DACs after reset. It
first times the replica RC of the calibration cell against clk1g and sets the
CTLE's boost code, then trims each slicer's offset with its inputs cut
from the gain stage, centres the two middle slicers on the PAM4 eye without a reference, locks a
PRBS7 checker on the middle decisions and finally scans every threshold
across its eye against the checker's prediction. Once trained it delivers 16 Gray-coded symbols a
clk1g cycle and counts errors per slicer.

Table 1 lists the modules, each synthesisable SystemVerilog. Only the
capture flops of ``rx_deser`` run on clk2g, and everything else runs on
clk1g, whose rising edges coincide with every other clk2g rising edge.
``rx_deser`` captures ``d`` on the rising edge of clk2g and holds each
capture, and its count of captures since reset, from the next falling edge.
The clk1g registers therefore take data that last changed 250 ps before
their edge, a quarter of their period, and not at the clk2g edge that
coincides with it.

``rst_n`` clears the two flops of ``reset_sync`` at once, and their output
releases the logic two clk1g cycles after ``rst_n`` rises. The same pin
releases the divider, whose first clock edge can follow within about 40 ps,
and a reset tree over some 900 registers takes several times that. Every
other register with a reset takes it synchronously from ``reset_sync`` on
clk1g. While the divider holds the clocks, ``cal``, ``word_valid``, ``done``,
``fail`` and ``rc_swap`` are held low, ``rc_rst`` high and ``boost`` at 3 by
the retimed reset, which falls with ``rst_n``.
Every other output is undefined from the fall of ``rst_n`` until the first
clk1g edge after release, when it takes its reset value. The
capture and hold flops and the ``dec`` register of ``rx_deser`` and the PRBS
history carry no reset, because each is overwritten every cycle. Training
starts two clk1g cycles after release.

.. list-table:: Table 1. Modules
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - ``rx_logic``
     - Top, wires the blocks below
   * - ``reset_sync``
     - Release of the reset retimed onto clk1g
   * - ``boost_cal``
     - Two timed runs of the replica RC and the boost code from their sum
   * - ``rx_deser``
     - Captures ``d`` on clk2g, holds it from the falling edge and pairs
       two captures on clk1g
   * - ``offset_cal``
     - Successive-approximation trim of all six slicers in parallel
   * - ``thr_adapt``
     - Centring of the middle slicers and eye scans of all six, through
       one datapath that serves the slicers in turn
   * - ``prbs7_check``
     - Lock, flywheel prediction and error counts per slicer
   * - ``train_seq``
     - Step order, time-outs, failure report and training time
   * - ``rx_regs``
     - Register port on clk1g

1.1 Decision format
-------------------

Bit ``d[4s+k]`` is slicer s's k-th decision in one clk2g cycle. Slicers 0, 1
and 2 are the lower, middle and upper slicers on the clk0 phase and slicers
3, 4 and 5 the same on clk180. Symbol j of a clk2g cycle is 2k plus 0 for
clk0 or 1 for clk180. ``rx_deser`` keeps the earlier clk2g capture in the
first half of each clk1g word, so ``dec[8s+m]`` is slicer s's m-th decision
of the 1 ns cycle and belongs to symbol 2m plus the slicer's phase.

A symbol's thermometer triple decodes to Gray bits with the middle decision
as MSB and lower XOR upper as LSB, so levels 0 to 3 read 00, 01, 11 and 10.
``word[31:30]`` holds the first symbol in time, and ``word_valid`` rises once
two clk2g captures have been paired after reset.

1.2 Ports
---------

Table 2 gives the ports of ``rx_logic``. Codes are two's complement, and a
higher code raises the slicer's threshold. Each DAC code bit is driven in
both polarities (``trim_b`` and ``thr_b``), so the DAC legs need no code
inverters.

.. list-table:: Table 2. Ports of rx_logic
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk2g``
     - in
     - 1
     - 2 GHz decision clock
   * - ``clk1g``
     - in
     - 1
     - clk2g divided by two, rising edges aligned with clk2g
   * - ``rst_n``
     - in
     - 1
     - Reset, active low, retimed onto clk1g. Training starts on release.
   * - ``d``
     - in
     - 24
     - Slicer decisions, ``d[4s+k]``
   * - ``reg_addr``
     - in
     - 5
     - Register address
   * - ``reg_write``
     - in
     - 1
     - Write strobe, sampled on clk1g
   * - ``reg_wdata``
     - in
     - 32
     - Write data
   * - ``reg_rdata``
     - out
     - 32
     - Read data, one clk1g cycle after the address
   * - ``cal``
     - out
     - 1
     - Cuts the slicer inputs from the gain stage and ties them to its
       common mode during offset calibration
   * - ``trim``
     - out
     - 36
     - Trim codes, ``trim[6s+5:6s]`` for slicer s, -32 to +31
   * - ``trim_b``
     - out
     - 36
     - Complement of ``trim``, bit for bit
   * - ``thr``
     - out
     - 48
     - Threshold codes, ``thr[8s+7:8s]`` for slicer s, -128 to +127
   * - ``thr_b``
     - out
     - 48
     - Complement of ``thr``, bit for bit
   * - ``word``
     - out
     - 32
     - 16 Gray-coded symbols, first in time in ``word[31:30]``
   * - ``word_valid``
     - out
     - 1
     - ``word`` holds decoded decisions
   * - ``done``
     - out
     - 1
     - Training finished with every step passed
   * - ``fail``
     - out
     - 1
     - Training stopped on a failure
   * - ``fail_step``
     - out
     - 3
     - Failing step, Table 7
   * - ``fail_slicer``
     - out
     - 3
     - Failing slicer, 7 when the failure names none
   * - ``rc_flip``
     - in
     - 1
     - Comparator output of the calibration cell, asynchronous
   * - ``rc_rst``
     - out
     - 1
     - Holds the replica at vss while high
   * - ``rc_swap``
     - out
     - 1
     - Exchanges the comparator's inputs while high
   * - ``boost``
     - out
     - 3
     - CTLE boost code, 3 until the RC step sets it and after its failure

``offset_cal`` is also built as a top of its own. Table 3 gives its ports.

.. list-table:: Table 3. Ports of offset_cal
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``, ``rst_n``
     - in
     - 1
     - clk1g and its synchronous reset
   * - ``start``
     - in
     - 1
     - Starts or restarts a calibration
   * - ``dec``
     - in
     - 48
     - Decisions, ``dec[8s+m]``
   * - ``prbs_match``
     - in
     - 1
     - The middle slicers follow PRBS7 this cycle, from ``prbs7_check``
   * - ``cal``, ``busy``
     - out
     - 1
     - High while the calibration runs
   * - ``trim``
     - out
     - 36
     - Trim codes
   * - ``done``, ``fail``
     - out
     - 1
     - Result, held until the next start
   * - ``fail_slicer``
     - out
     - 3
     - Lowest saturated slicer, 7 on a time-out
   * - ``fail_code``
     - out
     - 4
     - Failure code, Table 8

2 Training sequence
===================

``train_seq`` runs the five steps below in order after reset or after a
restart through the CONTROL register. After the RC calibration, each code
change is followed by a settling count of 36 clk1g cycles before any
decision is counted. It covers
the DAC's 30 ns settling to half a step and the three clk1g cycles of capture
and compare pipeline.

Offset, centring and the threshold scans each also wait once for their
input, and lock waits for the PRBS7. A wait ends at once on a sound input and
adds no cycle to a training. An input that never comes stalls the step until
its time-out, which names the step and no slicer.

2.1 RC calibration
------------------

The calibration cell's flip comes ln 2 R C after ``rc_rst`` falls, where R
and C are replicas of the CTLE's source resistor and zero capacitance. The
step times it twice, first with ``rc_swap`` low, when ``rc_flip`` rises at
the crossing, then with ``rc_swap`` high, when the comparator's inputs are
exchanged and ``rc_flip`` falls. The two counts are added, so the
comparator's offset, which lengthens one run and shortens the other,
cancels.

Each run holds ``rc_rst`` high for 32 clk1g cycles, releases it on a clk1g
edge and counts clk1g edges until ``rc_flip``, through two synchronizing
flops, has left the level of ``rc_swap``. The replica discharges through the
reset switch with a time constant of at most 0.4 ns, so 20 ns would do, and
the 32 cycles also cover the comparator's return to its level before the
crossing and the synchronizer's flush. The synchronizer's two cycles are
taken off each count, so a flip F ns after the release counts floor(F), and
the sum of the two counts indexes Table 4, derived in section 1.15 of the
design notes.
A change already seen within those two cycles was sampled at or before the
release, and fails the step. A run that has not seen the flip when its count
would pass 280 ends in the time-out, 283 cycles after the release, because a
single count above 280 puts the sum outside the table whatever the other
run gives.

.. list-table:: Table 4. Summed count to boost code
   :header-rows: 1
   :widths: 40 20

   * - Summed count
     - Code
   * - 270 to 280
     - 0
   * - 237 to 269
     - 1
   * - 211 to 236
     - 2
   * - 191 to 210
     - 3
   * - 174 to 190
     - 4
   * - 159 to 173
     - 5
   * - 147 to 158
     - 6
   * - 140 to 146
     - 7

A sum below 140 or above 280, which no corner of the passives gives, fails
the step. Otherwise the table's code plus the channel-loss offset of the
BOOST register, saturated to 0 and 7, drives ``boost``. The offset is taken
at the start of the step, so a write takes effect at the next calibration,
after a restart, and never moves the code under trained thresholds.
``boost`` holds 3, the code of typical passives, from reset until the step
sets it, from the start of every calibration and after a failure.

2.2 Offset calibration
----------------------

With ``cal`` high the gain stage's series switches cut the slicer inputs
from its outputs and tie both to its common mode, so with every threshold
code at 0 each slicer sees only its own offset. The trim code is found by
six-step successive approximation on all six slicers at once. Each step
sets the trial bit, waits out the settling count and takes a majority vote
over 16 cycles, 128 decisions a slicer. A majority of ones means the threshold is still below the tied inputs, so the
bit is kept. The result leaves each slicer's threshold up to one trim step
below zero. A result at -32 or +31 is saturated and fails the step.

The first vote waits until the data has left the slicers. While the middle
slicers' merged stream still follows x^7 + x^6 + 1 at the end of the
settling count, the count starts again, because a vote would trim them on
data. The slice cuts the data off within the first settling count, and an
input short that never takes effect ends in the step's time-out.

2.3 Centring
------------

The middle slicers 1 and 4 are centred without a reference. Over exactly 127
of its own consecutive decisions a middle slicer gives 64 ones whenever it
decides every symbol right, because its decisions form the PRBS7 sequence
again. The count falls as the code rises. Two binary searches of eight steps
each find the lowest code with at most 64 ones and the highest with at least
64, and the code midway between them is set. Each search step counts 16
cycles and drops the last decision of the last cycle. A range narrower than
four codes, or one that touches -128 or +127, fails the step.

Centring first waits for a signal. The lower and upper slicers, idle during
centring, are set to -32 and +32 codes. A one from an upper slicer or a zero
from a lower slicer shows a signal, and until one is seen at the end of the
first settling count, the count starts again. An input stuck at either level
passes this check and fails the step by its range.

2.4 Lock
--------

``prbs7_check`` takes the middle slicers' merged MSB stream, 16 bits a clk1g
cycle, which follows x^7 + x^6 + 1 itself. It first checks the stream against
its own recurrence over a 16-cycle window and accepts the window with at most
four errors. It then free-runs from the last received bits and must again see
at most four errors in a second window, after which it is locked and never
relocks until the next training. While locked it predicts every symbol. The
LSB of symbol j equals the MSB of symbol j - 63, so a 64-symbol history of
predicted MSBs gives the full level. Each slicer's decisions are compared
with the thermometer code of the predicted level.

2.5 Threshold scans
-------------------

All six slicers are scanned in parallel against the locked checker. A coarse
pass sets every slicer to codes -128, -120 and so on up to +120 and marks a
code clean when a slicer makes no error in 16 cycles. Each slicer keeps its
widest run of clean coarse codes. A fine pass then walks one code at a time
outward from both ends of that run, at most seven codes a side, and stops a
slicer at its first error. The slicer is set to the centre of the run. A run
that touches -128 or +127, or a slicer with no clean coarse code, fails the
step.

The coarse pass waits for a signal at code +32, the first of its codes at
+32 or above, in the same way as centring. A signal lost after lock would
otherwise leave no clean code and read as a closed eye.

2.6 Shared evaluate datapath
----------------------------

Each slicer keeps its own code, run edges, run start and flags, and
the measurement runs on all six in parallel (the error-free flags of the
scans and the ones counts of centring). The arithmetic that follows a
measurement is built once. After every measurement window an evaluate pass
of ``EVALUATE_CYCLES`` (6) clk1g cycles serves slicer 0 to 5 in turn, one
a cycle, and sets that slicer's next code, its run edges and its widest
error-free run. At the end of each search a check pass of the same length
tests every slicer's result against the end codes, and only if none fails
does an apply pass set the fine-pass start codes or the centres. A failure
therefore leaves every code as the search left it and names the lowest
failing slicer, as before.

The codes stay in place, each on its own slicer's DAC, and the datapath
reads the served slicer's code through a multiplexer. The rest of each
slicer's search state turns through position 0 of its register, one place
each served cycle, and one pass returns it to the slicer's own position.
A slicer's new code takes effect in its own evaluate cycle, so the earlier
slicers settle for up to five cycles longer than the last one. The search
registers take no reset, since each is set by the start of its step before
it is read. A restart that cuts a pass short leaves the states turned part
way, and the first pass of the next training puts each slicer's new state
back in its own position, before any of it is read.

2.7 Time budget
---------------

Table 5 gives each step's length, its measured length in the nominal
synthetic case, its budget and its time-out. The measured lengths include
the cycle that hands over between steps.

``rx_logic`` derives every time-out from the settling count, window
lengths and search counts that set its step's length, and passes those
counts to ``offset_cal`` and ``thr_adapt`` as parameters, so a change in
either block moves the time-outs with it. The RC step's length follows from
its reset count, the synchronizer's latency and the run time-out, which
follows from the sum's upper bound of 280. Its longest length, a first run
of 280 counts and a second that times out, is its time-out. Elsewhere a time-out is the step's longest
length plus two measurement slots, 36 + 16 + 1 cycles for offset and
36 + 16 + 6 for centring and the scans, which leaves room for a settling
count repeated while the step waits for its input. Lock has no fixed
length, because a failed window starts it again, so its time-out allows 16
attempts of 33 cycles. An elaboration check in ``rx_logic`` stops the build
when a time-out exceeds its step's budget. A settling count of 43, for
example, puts the centring time-out at 1226 cycles and fails the build.
The budgets add up to 10.7 us against the 20 us limit.

.. list-table:: Table 5. Training time in clk1g cycles (1 ns)
   :header-rows: 1
   :widths: 26 34 14 12 14

   * - Step
     - Length
     - Nominal
     - Budget
     - Time-out
   * - RC calibration
     - 2 x 32 + (count + 3) + (count + 3) + 2
     - 271
     - 1000
     - 631
   * - Offset
     - 6 x (36 + 16 + 1) + 36 + 1
     - 355
     - 1000
     - 461
   * - Centring
     - 16 x (36 + 16 + 6) + 2 x 6 + 36 + 1
     - 977
     - 1200
     - 1093
   * - Lock
     - 2 windows of 16, more on a failed window
     - 33
     - 1000
     - 528
   * - Threshold scans
     - (32 + up to 14) x (36 + 16 + 6) + 4 x 6 + 36 + 1
     - 2729
     - 6500
     - 2845
   * - Total
     -
     - 4366
     - 10700
     - 5558

3 Registers
===========

Table 6 gives the register map. Each address holds one 32-bit word, unused
bits read 0 and unused addresses read 0. A write takes effect on the clk1g
edge that samples ``reg_write``.

.. list-table:: Table 6. Register map
   :header-rows: 1
   :widths: 14 18 10 58

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CONTROL
     - W
     - Bit 0 restarts training, bit 1 clears the error counts. Both act once
       and read 0.
   * - 0x01
     - STATUS
     - R
     - Table 7
   * - 0x02
     - TRAIN_CYCLES
     - R
     - clk1g cycles of the last training, counted until done or fail
   * - 0x03 to 0x08
     - ERRORS0 to ERRORS5
     - R
     - Bits 15:0, decisions of slicer s that disagreed with the prediction
       since training finished or the last clear, saturating at 65535
   * - 0x09 to 0x0E
     - CODES0 to CODES5
     - R
     - Bits 7:0 threshold code and bits 13:8 trim code of slicer s
   * - 0x0F
     - BOOST
     - R/W
     - Bits 2:0 applied boost code, bits 6:4 code of Table 4, bits 11:8
       channel-loss offset (-8 to +7, written here), bits 25:16 summed count
   * - 0x10
     - RC_COUNTS
     - R
     - Bits 8:0 count with ``rc_swap`` low, bits 24:16 count with it high

Table 7 gives the fields of STATUS.

.. list-table:: Table 7. STATUS fields
   :header-rows: 1
   :widths: 14 18 68

   * - Bits
     - Field
     - Meaning
   * - 0
     - busy
     - Training in progress
   * - 1
     - done
     - Every step passed
   * - 2
     - fail
     - A step failed. Training stops until a restart and never reports done.
   * - 3
     - locked
     - The checker is locked
   * - 6:4
     - step
     - 6 RC calibration, then 1 offset, 2 centring, 3 lock, 4 threshold
       scans, 5 done. After a failure it holds the failing step.
   * - 10:8
     - fail_step
     - Failing step, 0 when none
   * - 15:12
     - fail_code
     - Table 8
   * - 18:16
     - fail_slicer
     - Failing slicer, 7 when the failure names none

4 Failures
==========

Table 8 gives the failure codes by step. A failure names the lowest-numbered
slicer that shows it, and a time-out or an RC failure names none, so the
slicer reads 7. Code 4 reports a step that ran past its time-out in Table 5,
and its row names the input whose stall causes it.

.. list-table:: Table 8. Failure codes
   :header-rows: 1
   :widths: 7 10 16 14 17 10 26

   * - Code
     - Name
     - RC calibration
     - Offset
     - Centring
     - Lock
     - Threshold scans
   * - 1
     - Low end
     - Sum below 140
     - Trim at -32
     - Range touches -128
     - Not used
     - Widest clean run touches -128
   * - 2
     - High end
     - Sum above 280
     - Trim at +31
     - Range touches +127
     - Not used
     - Widest clean run touches +127
   * - 3
     - No range
     - Not used
     - Not used
     - No code gives 64 ones, or fewer than four codes do
     - Not used
     - No clean coarse code
   * - 4
     - Time-out
     - No flip within 280 counts of a release (flip stuck low, or none)
     - The input short never takes effect
     - No signal
     - No PRBS7 on the middle slicers
     - Signal lost before the coarse pass reaches +32
   * - 5
     - Flip at release
     - Flip already changed at the release (flip stuck high)
     - Not used
     - Not used
     - Not used
     - Not used

5 Parameters
============

Table 9 gives the parameters and their defaults. ``rx_logic`` passes its
own four parameters, the search counts and the time-outs derived from them
to the blocks, and the blocks keep the defaults of the others. The search
counts are fixed by the 6-bit trim and 8-bit threshold codes, and an
elaboration check in each block stops the build on a count its code cannot
take.

.. list-table:: Table 9. Parameters
   :header-rows: 1
   :widths: 16 26 10 48

   * - Module
     - Parameter
     - Default
     - Meaning
   * - ``rx_logic``
     - ``SETTLE_CYCLES``
     - 36
     - Wait after each trim or threshold change
   * - ``rx_logic``
     - ``VOTE_CYCLES``
     - 16
     - Cycles of each majority vote
   * - ``rx_logic``
     - ``SCAN_CYCLES``
     - 16
     - Error-free cycles that make a scan code clean
   * - ``rx_logic``
     - ``LOCK_CYCLES``
     - 16
     - Length of each lock window
   * - ``boost_cal``
     - ``RESET_CYCLES``
     - 32
     - Cycles that ``rc_rst`` holds the replica before each run
   * - ``boost_cal``
     - ``SYNC_LATENCY``
     - 2
     - Flops of the flip synchronizer, taken off each count
   * - ``boost_cal``
     - ``SUM_MIN``, ``SUM_MAX``
     - 140, 280
     - Summed counts outside which the step fails
   * - ``boost_cal``
     - ``RUN_TIMEOUT_CYCLES``
     - 283
     - Run time-out, ``SUM_MAX`` + 1 + ``SYNC_LATENCY``
   * - ``offset_cal``
     - ``TRIM_BITS``
     - 6
     - Trial bits of the trim search, set by ``rx_logic``
   * - ``offset_cal``
     - ``TIMEOUT_CYCLES``
     - 461
     - Time-out of the calibration, derived as in Table 5
   * - ``thr_adapt``
     - ``CENTRE_CYCLES``
     - 16
     - Centring window, one PRBS7 period, set by ``rx_logic``
   * - ``thr_adapt``
     - ``HALVINGS``
     - 8
     - Steps of each centring search, set by ``rx_logic``
   * - ``thr_adapt``
     - ``COARSE_CODES``
     - 32
     - Codes of the coarse pass, set by ``rx_logic``
   * - ``thr_adapt``
     - ``FINE_CODES``
     - 7
     - Most fine codes a side, set by ``rx_logic``
   * - ``thr_adapt``
     - ``EVALUATE_CYCLES``
     - 6
     - Length of each evaluate, check and apply pass, at least one cycle
       a slicer, set by ``rx_logic``
   * - ``thr_adapt``
     - ``CENTRE_MIN_CODES``
     - 4
     - Narrowest accepted centring range
   * - ``thr_adapt``
     - ``SIGNAL_CODES``
     - 32
     - Codes from 0 at which a signal is checked
   * - ``prbs7_check``
     - ``LOCK_ERRORS``
     - 4
     - Errors accepted in a lock window
   * - ``train_seq``
     - ``CENTRE_TIMEOUT_CYCLES``,
       ``LOCK_TIMEOUT_CYCLES``,
       ``SCAN_TIMEOUT_CYCLES``
     - none
     - Time-outs, set by ``rx_logic``

6 Verification
==============

``python -m cowlrx.logic_sim build`` builds ``rx_logic`` and ``offset_cal``
with Verilator through cocotb into ``build/logic``, and
``python -m cowlrx.logic_sim lint`` runs Verilator's ``-Wall`` lint on both
tops and a Yosys elaboration through ``read_slang`` that must infer no latch.
The cocotb bench drives the logic from a scenario file. For every slicer and
symbol it compares the pattern's voltage plus the front-end offset and
Gaussian noise with the threshold given by the codes the logic set one
settling time earlier, 30 ns in the synthetic cases. ``cal`` is delayed the
same way, and while it is high each slicer sees the scenario's input for it
with ``cal`` high, or 0 mV where none is given, unless the scenario leaves
the short open. The slicer mismatch bench gives each seed the input that its
own gain stage presents with ``cal`` high, and the lane bench gives the
slicer inputs of a front-end run with ``cal`` high while the far end sends
PRBS7. From the scenario's silence time on, the input carries only the
front-end offset and noise. At every clk2g step it also checks that
``trim_b`` and ``thr_b`` are the complements of ``trim`` and ``thr``, and a
single mismatch fails the run. After done it checks ``word`` against the
sent symbols at the best lag and reads the error counts.

A comparator model stands for the calibration cell. While ``rc_rst`` is
high, and after each release until its crossing, ``rc_flip`` equals
``rc_swap``, and from the crossing on its complement. The crossing comes the
scenario's flip time after ``rc_rst`` falls, straight or swapped by
``rc_swap`` at the release, timed to the picosecond, or never for a null
flip. A stuck flip holds its level throughout. A calibration-only scenario
stops once STATUS shows the offset step or a failure, and a scenario with a
channel-loss offset writes it during the first calibration, restarts
training after it and reports both codes. The bench reads BOOST and
RC_COUNTS at the end, and fails the run when BOOST's code differs from the
``boost`` port, its sum from the two counts, or when ``boost`` leaves 3
in reset, during the step or after the step's failure.

``python -m cowlrx.logic_reset`` runs the reset test in Icarus, with every
register unknown at time zero. It drives ``d`` from a 24-bit LFSR on the
falling edges of clk2g, holds ``reg_write`` low and steps ``reg_addr``
through every address, one a clk1g cycle. Its clocks behave as the
divider's: clk2g stops low within one clk0b cycle of the fall of ``rst_n``
and starts on the first falling clk0b edge after release, and clk1g falls
with ``rst_n``. A comparator model flips ``rc_flip`` 100.3 ns after each
release of ``rc_rst``. ``rst_n`` falls twice for 20 ns, once 2.2 ns after a
running start and once during the offset step, after the RC step has run.
While ``rst_n`` is low the test counts the status outputs that are X or Z,
``cal``, ``word_valid``, ``done`` and ``fail`` high, and ``rc_rst``,
``rc_swap`` and ``boost`` off 1, 0 and 3. From the first clk1g edge after
release, for 40 cycles, it counts every output bit that is X or Z.
``reset_sync`` holds the registers for the first two cycles, so the count
covers an unknown value that appears only once they run.

Table 10 gives the synthetic cases of ``tests/test_logic.py``. Levels sit at
-300, -100, +100 and +300 mV with 4 % and 6 % of the previous symbol as ISI
on the two phases, 3.5 mV a threshold code, 3.0 mV a trim code, slicer
offsets from -20 to +25 mV and 2 mV rms of noise, and every scenario's
calibration cell flips 100.34 and 99.92 ns after its releases, so every
case sets code 3 from counts 100 and 99. The results are those of
``python -m cowlrx.logic_sim run`` on each scenario at commit ebfd483.
Against commit 23d4fbc, before the RC step, the failing cases fail at the
same step with the same code and slicer, every training takes 271 cycles
more, and three thresholds of the nominal and +75 mV cases differ by one
code, because the bench draws noise at every clk2g step and the step moves
the measurements to other samples.

.. list-table:: Table 10. Synthetic cases
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Result
   * - Nominal
     - Done in 4366 cycles, thresholds -57, 0, 57 and -58, 1, 57, no word or
       checker error in 200 cycles
   * - Front-end offset +75 mV
     - Done in 4366 cycles, thresholds -35, 22, 79 and -36, 21, 79
   * - Front-end offset -75 mV
     - Done in 4308 cycles, thresholds -78, -21, 36 and -79, -21, 36
   * - Slicer 4 offset 130 mV
     - Fails at offset, code 1, slicer 4
   * - Input stuck at 300 mV
     - Fails at centring, code 3, slicer 1
   * - Balanced x^7 + x^3 + 1 pattern
     - Centres, then fails at lock, code 4, slicer 7, at its time-out
   * - Upper maps at 1.5 mV a code
     - Fails at the threshold scans, code 2, slicer 2
   * - Input short left open
     - Fails at offset, code 4, slicer 7, at its time-out
   * - No input signal
     - Fails at centring, code 4, slicer 7, at its time-out
   * - Signal lost 300 ns into the scans
     - Fails at the threshold scans, code 4, slicer 7, at its time-out
   * - Restart through CONTROL at 1690, 1692 or 1694 ns, which cuts the
       first scan slot's evaluate pass short, without noise
     - Done at the same codes and in the same number of cycles as without
       the restart
   * - Settling count of 43
     - Verilator, Icarus and Yosys stop at elaboration on the centring budget
   * - ``thr_adapt`` with an evaluate pass of 5 cycles, 7 halvings or 8
       fine codes
     - Verilator stops at elaboration on the search counts
   * - RC calibration alone, flips 100.34 and 99.92, 104.3 and 95.9,
       70.4 and 70.6, 126.88 and 126.39 ns
     - Counts 100 and 99, 104 and 95, 70 and 70, 126 and 126, codes 3, 3,
       7 and 1, each before the offset step starts
   * - Channel-loss offset +2 written during the first calibration, then a
       restart, flips 100.34 and 99.92 ns, and +7 with 126.88 and 126.39 ns
     - Codes 3 then 5, and 1 then 7 (saturated)
   * - Flips 69.5 and 70.5 ns, or 140.5 and 141.5 ns
     - Fails at the RC step, code 1 or code 2, slicer 7, code 3 applied
   * - Flip stuck low, or no swapped flip
     - Fails at the RC step, code 4, 283 cycles after the release
   * - Flip stuck high
     - Fails at the RC step, code 5
   * - Flips 280.5 and 0.5 ns, and 281.5 and 0.5 ns
     - Code 0 from counts 280 and 0, and the time-out
   * - RC step reset of 250 cycles
     - Verilator stops at elaboration on the RC budget
   * - Reset test
     - 0 unknown output bits
   * - Reset test with ``rc_rst`` or ``boost`` ungated
     - Refused, calibration outputs off their reset levels
   * - Reset test, ``train_cycles`` without reset
     - Unknown bits counted after release. The deliberate test bug is
       ``tests/cases/train_cycles_no_reset.patch``, applied to a copy.
