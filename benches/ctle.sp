ctle block bench with termination, pads and a current-mode driver

* ---------------------------------------------------------------------------
* ctle.sp    CTLE gain, boost, headroom and return loss
* ---------------------------------------------------------------------------

* Supply and bias
.include ctle_bias.sp

Vdd     vdd       0         {vdd}
Vsup    vdd       vdd_ctle  0
Xbias   bias      vdd       0         ctle_bias
Vbias   bias      ibias     0

* Far-end driver
* Each side pulls 6 mA, and Idrv steers up to 6 mA more between them. Its
* values of -6, -2, 2 and 6 mA give the four PAM4 levels, and its AC value
* drives the return loss.
Rdrv_p  vdd       pad_p     50
Rdrv_n  vdd       pad_n     50
Icm_p   pad_p     0         6m
Icm_n   pad_n     0         6m
Idrv    pad_p     pad_n     dc 0 ac 1

* Pads, with a current sense on the die side
Cpad_p  pad_p     0         {150f*cscale}
Cpad_n  pad_n     0         {150f*cscale}
Vsen_p  pad_p     die_p     0
Vsen_n  pad_n     die_n     0

* Boost code, 3 for typical passives unless a run sets boost_code
.param boost_code = 3
Vboost2 boost2    0         {vdd*floor(boost_code/4)}
Vboost1 boost1    0         {vdd*(floor(boost_code/2)-2*floor(boost_code/4))}
Vboost0 boost0    0         {vdd*(boost_code-2*floor(boost_code/2))}

* Termination and CTLE
Xterm   die_p     die_n     vdd       rx_term
Xctle   die_p     die_n     outp      outn      ibias     boost2    boost1    boost0    vdd_ctle  0  ctle

* Gain stage as load, six slicer inputs a side on its outputs
Vcal    cal       0         0
Xgain   outp      outn      cal       slice_p   slice_n   cm        vdd  0    gain_stage
Cl_p    slice_p   0         {6*1.5f}
Cl_n    slice_n   0         {6*1.5f}

.control
set noaskquit

* Operating point
op
let ctle_out_cm_v   = (v(outp) + v(outn)) / 2
let ctle_current_ma = (i(Vsup) + i(Vbias)) * 1e3
let ctle_src_cm_v   = (v(xctle.src_p) + v(xctle.src_n)) / 2
let pad_cm_v        = (v(pad_p) + v(pad_n)) / 2
echo "ctle_out_cm_v = $&ctle_out_cm_v"
echo "ctle_current_ma = $&ctle_current_ma"
echo "ctle_src_cm_v = $&ctle_src_cm_v"
echo "pad_cm_v = $&pad_cm_v"

* Small-signal response
* Idrv's AC current sees the 100 ohm driver in parallel with the input. The
* reflection at 100 ohm differential is then -vpad/50 - 1.
ac dec 40 10meg 30g
let gain    = (v(outp) - v(outn)) / (v(pad_p) - v(pad_n))
let gain_db = db(gain)
let gamma   = -(v(pad_p) - v(pad_n)) / 50 - 1
let rl_db   = -db(gamma)
let cdie    = imag(i(Vsen_p) / v(pad_p)) / (2 * pi * real(frequency))
meas ac g_dc   find gain_db at=10meg
meas ac g_8g   find gain_db at=8g
meas ac rl_min min  rl_db   from=10meg to=8g
meas ac c_8g   find cdie    at=8g
let at_peak       = gain_db ge vecmax(gain_db)
let ctle_peak_ghz = vecmax(real(frequency) * at_peak) / 1e9
let ctle_dc_gain_db = g_dc
let ctle_boost_db   = g_8g - g_dc
let return_loss_db  = rl_min
let die_cap_ff      = c_8g * 1e15
echo "ctle_dc_gain_db = $&ctle_dc_gain_db"
echo "ctle_boost_db = $&ctle_boost_db"
echo "ctle_peak_ghz = $&ctle_peak_ghz"
echo "return_loss_db = $&return_loss_db"
echo "die_cap_ff = $&die_cap_ff"

* Settled PAM4 levels
dc Idrv -6m 6m 4m
let vin  = v(pad_p) - v(pad_n)
let vout = v(outp) - v(outn)
let vds_p    = v(outn) - v(xctle.src_p)
let vds_n    = v(outp) - v(xctle.src_n)
let vds_in   = vds_p * (vds_p lt vds_n) + vds_n * (vds_p ge vds_n)
let vds_tail = v(xctle.src_p) * (v(xctle.src_p) lt v(xctle.src_n)) + v(xctle.src_n) * (v(xctle.src_p) ge v(xctle.src_n))
let ctle_vds_in_min_mv   = vecmin(vds_in) * 1e3
let ctle_vds_tail_min_mv = vecmin(vds_tail) * 1e3
let step_outer_low  = abs(vout[1] - vout[0])
let step_inner      = abs(vout[2] - vout[1])
let step_outer_high = abs(vout[3] - vout[2])
let step_outer = (step_outer_low + step_outer_high - abs(step_outer_low - step_outer_high)) / 2
let step_min   = (step_outer + step_inner - abs(step_outer - step_inner)) / 2
let ctle_rlm   = 3 * step_min / abs(vout[3] - vout[0])
let ctle_ls_gain = (vout[0] - vout[3]) / (vin[0] - vin[3])
let pad_outer_mv = abs(vin[0]) * 1e3
echo "ctle_vds_in_min_mv = $&ctle_vds_in_min_mv"
echo "ctle_vds_tail_min_mv = $&ctle_vds_tail_min_mv"
echo "ctle_rlm = $&ctle_rlm"
echo "ctle_ls_gain = $&ctle_ls_gain"
echo "pad_outer_mv = $&pad_outer_mv"
.endc

.end
