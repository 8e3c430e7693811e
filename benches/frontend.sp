frontend sign-off deck: termination, CTLE and gain stage

* ---------------------------------------------------------------------------
* frontend.sp    front-end boost, return loss and level transfer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and driver
* ---------------------------------------------------------------------------

Vdd     vdd       0         {vdd}
Vcal    cal       0         0
Ibias   vdd       ibias     100u

* Each side pulls 6 mA, and Idrv steers up to 6 mA more between them. Its
* values of -6, -2, 2 and 6 mA give the four PAM4 levels, and a negative value
* gives a positive pad level. The steps take 17 ps, which is 10 ps from 20 to
* 80%.
Vfar    vdd_far   0         {vdd}
Rdrv_p  vdd_far   pad_p     50
Rdrv_n  vdd_far   pad_n     50
Icm_p   pad_p     0         6m
Icm_n   pad_n     0         6m
Idrv    pad_p     pad_n     dc 0 ac 1 pwl(
+       0      0       1n     0       1.017n  6m      2n      6m
+       2.017n -6m     4n     -6m     4.017n  6m      6n      6m
+       6.017n -6m     7n     -6m     7.017n  2m      8n      2m
+       8.017n -2m     10n    -2m     10.017n 2m      12n     2m
+       12.017n -2m    13n    -2m     13.017n 0)

* Pads
Cpad_p  pad_p     0         {150f*cscale}
Cpad_n  pad_n     0         {150f*cscale}

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

Xterm   pad_p     pad_n     vdd       rx_term
Xctle   pad_p     pad_n     ctle_p    ctle_n    ibias     vdd       0    ctle
Xgain   ctle_p    ctle_n    cal       slice_p   slice_n   cm        vdd  0    gain_stage

* Wires between blocks
Cw_ctle_p   ctle_p   0  {cwire}
Cw_ctle_n   ctle_n   0  {cwire}
Cw_slice_p  slice_p  0  {cwire}
Cw_slice_n  slice_n  0  {cwire}

* Six slicers with their clocks held, the clk0 three in reset and the clk180
* three evaluating, as they stand at any instant of the half-rate clock.
* Their references follow cm through an ideal buffer, as the DACs' do.
Vclk0   clk0      0         0
Vclk180 clk180    0         {vdd}
Eref    ref       0         cm        0    1
Xsl0    slice_p   slice_n   ref  ref  clk0    q0  qb0  vdd  0  slicer
Xsl1    slice_p   slice_n   ref  ref  clk0    q1  qb1  vdd  0  slicer
Xsl2    slice_p   slice_n   ref  ref  clk0    q2  qb2  vdd  0  slicer
Xsl3    slice_p   slice_n   ref  ref  clk180  q3  qb3  vdd  0  slicer
Xsl4    slice_p   slice_n   ref  ref  clk180  q4  qb4  vdd  0  slicer
Xsl5    slice_p   slice_n   ref  ref  clk180  q5  qb5  vdd  0  slicer

* Six DAC sense gates on cm
Cdac    cm        0         {6*(0.2f+cwire)}

.control
set noaskquit

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* Each gate of the gain stage is biased from its own half's output. Its trip
* point is where the gate sits at that output, and the offset is the
* difference.

op
let gain_stage_bias_offset_mv = ((v(xgain.gatep) - v(slice_n)) + (v(xgain.gaten) - v(slice_p))) / 2 * 1e3
echo "gain_stage_bias_offset_mv = $&gain_stage_bias_offset_mv"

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
* is zero and the capacitors hold their operating-point charge.

tran 1p 13.5n 0 1p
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
