frontend sign-off deck: termination, CTLE and gain stage

* ---------------------------------------------------------------------------
* frontend.sp    front-end boost, return loss and level transfer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and driver
* ---------------------------------------------------------------------------

.include ctle_bias.sp

* The sources that the supply powers carry a flat pwl, which the start-up
* run turns into a ramp.
Vdd     vdd       0         dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcal    cal       0         0
Xbias   bias      vdd       0         ctle_bias
Vbias   bias      ibias     0

* Boost code, which the frontend bench sets to the calibrated one
.param boost_code = 3
Vboost2 boost2    0         {vdd*floor(boost_code/4)}
Vboost1 boost1    0         {vdd*(floor(boost_code/2)-2*floor(boost_code/4))}
Vboost0 boost0    0         {vdd*(boost_code-2*floor(boost_code/2))}

* Each side pulls 6 mA, and Idrv steers up to 6 mA more between them. Its
* values of -6, -2, 2 and 6 mA give the four PAM4 levels, and a negative value
* gives a positive pad level. The steps take 17 ps, which is 10 ps from 20 to
* 80%.
Vfar    vdd_far   0         dc {vdd} pwl(0 {vdd} 1 {vdd})
Rdrv_p  vdd_far   pad_p     50
Rdrv_n  vdd_far   pad_n     50
Icm_p   pad_p     0         dc 6m pwl(0 6m 1 6m)
Icm_n   pad_n     0         dc 6m pwl(0 6m 1 6m)
Idrv    pad_p     pad_n     dc 0 ac 1 pwl(
+       0      0       1n     0       1.017n  6m      2n      6m
+       2.017n -6m     4n     -6m     4.017n  6m      6n      6m
+       6.017n -6m     7n     -6m     7.017n  2m      8n      2m
+       8.017n -2m     10n    -2m     10.017n 2m)

* Pads
Cpad_p  pad_p     0         {150f*cscale}
Cpad_n  pad_n     0         {150f*cscale}

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

Xterm   pad_p     pad_n     vdd       rx_term
Xctle   pad_p     pad_n     ctle_p    ctle_n    ibias     boost2    boost1    boost0    vdd    0    ctle
Xgain   ctle_p    ctle_n    cal       slice_p   slice_n   cm        vdd  0    gain_stage

* Six slicers with their clocks held, the clk0 three in reset and the clk180
* three evaluating, as they stand at any instant of the half-rate clock. The
* evaluating three get 100 mV of threshold so that each operating point is a
* resolved decision, not the balance of the latch.
Vclk0   clk0      0         0
Vclk180 clk180    0         dc {vdd} pwl(0 {vdd} 1 {vdd})
Xsl0    slice_p   slice_n   ref0_p  ref0_n  clk0    q0  qb0  vdd  0  slicer
Xsl1    slice_p   slice_n   ref1_p  ref1_n  clk0    q1  qb1  vdd  0  slicer
Xsl2    slice_p   slice_n   ref2_p  ref2_n  clk0    q2  qb2  vdd  0  slicer
Xsl3    slice_p   slice_n   ref3_p  ref3_n  clk180  q3  qb3  vdd  0  slicer
Xsl4    slice_p   slice_n   ref4_p  ref4_n  clk180  q4  qb4  vdd  0  slicer
Xsl5    slice_p   slice_n   ref5_p  ref5_n  clk180  q5  qb5  vdd  0  slicer

* DAC outputs
* Each reference hangs from vdd/2, where the DAC's ladders hold it, on the
* output network that the DAC shows at code zero (43.1 kohm, 65 fF to
* ground and 8 fF across at tt, measured on slicer_dac). Six DACs would
* make the deck several times slower, and an ideal buffer would hide the
* references' own impedance.
Rhalf_p vdd       half      {10k*rscale}
Rhalf_n half      0         {10k*rscale}
Vthrp   cmhi      half      0.05
Vthrn   half      cmlo      0.05
Rref0_p half      ref0_p    {43.1k*rscale}
Rref0_n half      ref0_n    {43.1k*rscale}
Rref1_p half      ref1_p    {43.1k*rscale}
Rref1_n half      ref1_n    {43.1k*rscale}
Rref2_p half      ref2_p    {43.1k*rscale}
Rref2_n half      ref2_n    {43.1k*rscale}
Rref3_p cmhi      ref3_p    {43.1k*rscale}
Rref3_n cmlo      ref3_n    {43.1k*rscale}
Rref4_p cmhi      ref4_p    {43.1k*rscale}
Rref4_n cmlo      ref4_n    {43.1k*rscale}
Rref5_p cmhi      ref5_p    {43.1k*rscale}
Rref5_n cmlo      ref5_n    {43.1k*rscale}
Cref0_p ref0_p    0         {65f*cscale}
Cref0_n ref0_n    0         {65f*cscale}
Cref1_p ref1_p    0         {65f*cscale}
Cref1_n ref1_n    0         {65f*cscale}
Cref2_p ref2_p    0         {65f*cscale}
Cref2_n ref2_n    0         {65f*cscale}
Cref3_p ref3_p    0         {65f*cscale}
Cref3_n ref3_n    0         {65f*cscale}
Cref4_p ref4_p    0         {65f*cscale}
Cref4_n ref4_n    0         {65f*cscale}
Cref5_p ref5_p    0         {65f*cscale}
Cref5_n ref5_n    0         {65f*cscale}
Cdif0   ref0_p    ref0_n    {8f*cscale}
Cdif1   ref1_p    ref1_n    {8f*cscale}
Cdif2   ref2_p    ref2_n    {8f*cscale}
Cdif3   ref3_p    ref3_n    {8f*cscale}
Cdif4   ref4_p    ref4_n    {8f*cscale}
Cdif5   ref5_p    ref5_n    {8f*cscale}

* Demultiplexer inputs
* q drives a demultiplexer and qb only its wire, as in the slice. The
* difference also tips each output latch off its balance as the supply
* ramps, where an exact tie stops ngspice.
Cdmx0   q0        0         0.8f
Cdmx1   q1        0         0.8f
Cdmx2   q2        0         0.8f
Cdmx3   q3        0         0.8f
Cdmx4   q4        0         0.8f
Cdmx5   q5        0         0.8f

.control
set noaskquit

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* Each gate of the gain stage is biased from its own half's output. Its trip
* point is where the gate sits at that output, and the offset is the
* difference.

op
let boost_pins = v(boost2) * 4 + v(boost1) * 2 + v(boost0)
let boost_code_set = boost_pins / v(vdd)
echo "boost_code_set = $&boost_code_set"
let gain_stage_bias_offset_mv = ((v(xgain.gatep) - v(slice_n)) + (v(xgain.gaten) - v(slice_p))) / 2 * 1e3
echo "gain_stage_bias_offset_mv = $&gain_stage_bias_offset_mv"
let supply = v(vdd)
let op_cm = v(cm)
let op_diff = v(slice_p) - v(slice_n)
set supply = "$&supply"
set op_cm = "$&op_cm"
set op_diff = "$&op_diff"

* ---------------------------------------------------------------------------
* Boost and return loss
* ---------------------------------------------------------------------------
* Idrv's AC current sees the 100 ohm driver in parallel with the input. The
* reflection at 100 ohm differential is then -vpad/50 - 1.

ac dec 40 10meg 20g
let ctle_gain_db = db((v(ctle_p) - v(ctle_n)) / (v(pad_p) - v(pad_n)))
let gamma_db     = db(-(v(pad_p) - v(pad_n)) / 50 - 1)
meas ac ctle_dc  find ctle_gain_db at=10meg
meas ac ctle_8g  find ctle_gain_db at=8g
meas ac gamma_worst max gamma_db from=10meg to=8g
let ctle_boost_db  = ctle_8g - ctle_dc
let return_loss_db = -gamma_worst
echo "ctle_boost_db = $&ctle_boost_db"
echo "return_loss_db = $&return_loss_db"

* ---------------------------------------------------------------------------
* CTLE headroom on the settled levels
* ---------------------------------------------------------------------------
* A DC sweep of the driver settles the DC-coupled CTLE on each level.

dc Idrv -6m 6m 4m
let vds_p  = v(ctle_n) - v(xctle.src_p)
let vds_n  = v(ctle_p) - v(xctle.src_n)
let vds_in = vds_p * (vds_p lt vds_n) + vds_n * (vds_p ge vds_n)
let vds_tail = v(xctle.src_p) * (v(xctle.src_p) lt v(xctle.src_n)) + v(xctle.src_n) * (v(xctle.src_p) ge v(xctle.src_n))
let ctle_vds_in_min_mv   = vecmin(vds_in) * 1e3
let ctle_vds_tail_min_mv = vecmin(vds_tail) * 1e3
echo "ctle_vds_in_min_mv = $&ctle_vds_in_min_mv"
echo "ctle_vds_tail_min_mv = $&ctle_vds_tail_min_mv"

* ---------------------------------------------------------------------------
* Level transfer through the coupling capacitors
* ---------------------------------------------------------------------------
* The gain stage is AC coupled, and a DC sweep would not pass its coupling
* capacitors. The transfer is taken from a slow transient instead. Each level
* is sampled 1 ns after its step, where the driver's integral since the start
* is zero and the capacitors hold their operating-point charge. A 2 ps step
* gives the levels of a 1 ps step to their sixth digit, in half the time.

tran 1p 11.1n 0 2p
let vin  = v(pad_p) - v(pad_n)
let vout = v(slice_p) - v(slice_n)
meas tran in_top   find vin  at=3n
meas tran in_bot   find vin  at=5n
meas tran in_high  find vin  at=9n
meas tran in_low   find vin  at=11n
meas tran out_top  find vout at=3n
meas tran out_bot  find vout at=5n
meas tran out_high find vout at=9n
meas tran out_low  find vout at=11n
let step_upper = out_top - out_high
let step_mid   = out_high - out_low
let step_lower = out_low - out_bot
let step_outer = (step_upper + step_lower - abs(step_upper - step_lower)) / 2
let step_min   = (step_outer + step_mid - abs(step_outer - step_mid)) / 2
let frontend_rlm      = 3 * step_min / (out_top - out_bot)
let frontend_dc_gain  = (out_top - out_bot) / (in_top - in_bot)
echo "frontend_rlm = $&frontend_rlm"
echo "frontend_dc_gain = $&frontend_dc_gain"

* ---------------------------------------------------------------------------
* Start-up from a supply ramp
* ---------------------------------------------------------------------------
* Supplies, bias and pad currents ramp from 0 V in 100 ns with the driver
* idle, and the coupling capacitors then charge through the 20 Mohm bias
* resistors. The error is the larger distance of the output common mode and
* the differential output from the operating point's after 3 us.
* All six slicers stay in reset for this run. An evaluating slicer that
* decides during the run, on the ramp or at a clock edge, stops ngspice with
* a time step too small unless the step is held near 10 ps, which would make
* the run several times longer. The 1 ns step limit runs four to five times
* faster than 200 ps and moves the error by under 0.01 mV.
* The gain stage settles the same whether the CTLE is biased or not, so the
* CTLE's bias current at 3 us is printed as well, to show that its generator
* has started.

alter @vdd[pwl] = [ 0 0 100n $supply 1 $supply ]
alter @vfar[pwl] = [ 0 0 100n $supply 1 $supply ]
alter @vclk180[pwl] = [ 0 0 1 0 ]
alter @icm_p[pwl] = [ 0 0 100n 6m 1 6m ]
alter @icm_n[pwl] = [ 0 0 100n 6m 1 6m ]
alter @idrv[pwl] = [ 0 0 1 0 ]
tran 10p 3u 0 1n
let startup_cm   = v(cm)
let startup_diff = v(slice_p) - v(slice_n)
let startup_bias = i(Vbias)
meas tran cm_end   find startup_cm   at=3u
meas tran diff_end find startup_diff at=3u
meas tran bias_end find startup_bias at=3u
let startup_cm_error_mv   = abs(cm_end - $op_cm)*1e3
let startup_diff_error_mv = abs(diff_end - $op_diff)*1e3
let startup_error_mv = max(startup_cm_error_mv, startup_diff_error_mv)
echo "startup_cm_error_mv = $&startup_cm_error_mv"
echo "startup_diff_error_mv = $&startup_diff_error_mv"
echo "startup_error_mv = $&startup_error_mv"
let ctle_bias_ua = bias_end * 1e6
echo "ctle_bias_ua = $&ctle_bias_ua"

* ---------------------------------------------------------------------------
* Far end on a higher supply
* ---------------------------------------------------------------------------
* The far chiplet at the top of its own supply tolerance (0.735 V) lifts both
* pads, and the CTLE's sources follow while its drains do not.
alter vfar dc = 0.735
dc Idrv -6m 6m 4m
let vds_p  = v(ctle_n) - v(xctle.src_p)
let vds_n  = v(ctle_p) - v(xctle.src_n)
let vds_in = vds_p * (vds_p lt vds_n) + vds_n * (vds_p ge vds_n)
let ctle_vds_in_far_high_mv = vecmin(vds_in) * 1e3
echo "ctle_vds_in_far_high_mv = $&ctle_vds_in_far_high_mv"
.endc

.end
