gain_stage gain, bandwidth, levels, calibration short and start-up

* ---------------------------------------------------------------------------
* gain_stage.sp    gain stage block testbench
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and source
* ---------------------------------------------------------------------------
* The source stands in for the CTLE output, 200 ohms a side at 0.5 V. Its
* differential drive holds 300 ps levels of +-70 and +-210 mV with 10 ps
* edges, then steps to +-210 mV with the calibration short closed.

Vdd      vdd      0        dc {vdd} pwl(0 {vdd} 1 {vdd})
Vcal     cal      0        pwl(0 0 2.6n 0 2.62n {vdd})
Vcm      src_cm   0        dc 0.5 pwl(0 0.5 1 0.5)
Vdiff    diff     0        dc 0 ac 1 pwl(0 0 100p 0 110p 0.07 400p 0.07 410p 0 700p 0
+                          710p 0.21 1000p 0.21 1010p 0 1300p 0 1310p -0.07 1600p -0.07
+                          1610p 0 1900p 0 1910p -0.21 2200p -0.21 2210p 0 3000p 0
+                          3010p 0.21 4000p 0.21 4010p -0.21 5000p -0.21)
Esrcp    srcp     src_cm   diff     0    0.5
Esrcn    srcn     src_cm   diff     0   -0.5
Rsrcp    srcp     inp      200
Rsrcn    srcn     inn      200

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

Vstage   vdd      vdd_stage  0
X1       inp inn cal outp outn cm vdd_stage 0   gain_stage

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* Six slicers with their clocks held, the clk0 three in reset and the clk180
* three evaluating, as they stand at any instant of the half-rate clock.
* Each reference hangs from vdd/2, where the DAC's ladders hold it, on the
* output network that its DAC shows at code zero (43.1 kohm, 65 fF to ground
* and 8 fF across at tt, measured on slicer_dac). The evaluating three get
* 100 mV of threshold so that each operating point is a resolved decision,
* not the metastable balance.

Rhalfp   vdd      half     {10k*rscale}
Rhalfn   half     0        {10k*rscale}
Vthrp    cmhi     half     0.05
Vthrn    half     cmlo     0.05
Xsl0     outp outn ref0p ref0n 0      q0 qb0 vdd 0   slicer
Xsl1     outp outn ref1p ref1n 0      q1 qb1 vdd 0   slicer
Xsl2     outp outn ref2p ref2n 0      q2 qb2 vdd 0   slicer
Xsl3     outp outn ref3p ref3n vdd    q3 qb3 vdd 0   slicer
Xsl4     outp outn ref4p ref4n vdd    q4 qb4 vdd 0   slicer
Xsl5     outp outn ref5p ref5n vdd    q5 qb5 vdd 0   slicer
Rref0p   half     ref0p    {43.1k*rscale}
Rref0n   half     ref0n    {43.1k*rscale}
Rref1p   half     ref1p    {43.1k*rscale}
Rref1n   half     ref1n    {43.1k*rscale}
Rref2p   half     ref2p    {43.1k*rscale}
Rref2n   half     ref2n    {43.1k*rscale}
Rref3p   cmhi     ref3p    {43.1k*rscale}
Rref3n   cmlo     ref3n    {43.1k*rscale}
Rref4p   cmhi     ref4p    {43.1k*rscale}
Rref4n   cmlo     ref4n    {43.1k*rscale}
Rref5p   cmhi     ref5p    {43.1k*rscale}
Rref5n   cmlo     ref5n    {43.1k*rscale}
Cref0p   ref0p    0        {65f*cscale}
Cref0n   ref0n    0        {65f*cscale}
Cref1p   ref1p    0        {65f*cscale}
Cref1n   ref1n    0        {65f*cscale}
Cref2p   ref2p    0        {65f*cscale}
Cref2n   ref2n    0        {65f*cscale}
Cref3p   ref3p    0        {65f*cscale}
Cref3n   ref3n    0        {65f*cscale}
Cref4p   ref4p    0        {65f*cscale}
Cref4n   ref4n    0        {65f*cscale}
Cref5p   ref5p    0        {65f*cscale}
Cref5n   ref5n    0        {65f*cscale}
Cdif0    ref0p    ref0n    {8f*cscale}
Cdif1    ref1p    ref1n    {8f*cscale}
Cdif2    ref2p    ref2n    {8f*cscale}
Cdif3    ref3p    ref3n    {8f*cscale}
Cdif4    ref4p    ref4n    {8f*cscale}
Cdif5    ref5p    ref5n    {8f*cscale}

* Demultiplexer inputs on q only, as in the slice
Cdmx0    q0       0        0.8f
Cdmx1    q1       0        0.8f
Cdmx2    q2       0        0.8f
Cdmx3    q3       0        0.8f
Cdmx4    q4       0        0.8f
Cdmx5    q5       0        0.8f

.control
set noaskquit

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* VGS(n), VSG(p) and both tail drops always sum to vdd, so the stack
* headroom is taken as what the input pairs leave to the two tails.

op
let current_ma = i(vstage)*1e3
let out_cm_v = (v(outp)+v(outn))/2
let trip_offset_mv = ((v(x1.gatep)-v(outn))+(v(x1.gaten)-v(outp)))/2*1e3
let tail_vds_n_mv = v(x1.tailn)*1e3
let tail_vds_p_mv = (v(vdd)-v(x1.tailp))*1e3
let vgs_n = v(x1.gatep)-v(x1.tailn)
let vsg_p = v(x1.tailp)-v(x1.gatep)
let pair_vgs_n_mv = vgs_n*1e3
let pair_vsg_p_mv = vsg_p*1e3
let stack_headroom_mv = (v(vdd)-vgs_n-vsg_p)*1e3
let tail_linear_n_mv = (v(cm)-@n.x1.ntailn[vth]-v(x1.tailn))*1e3
let tail_linear_p_mv = (v(vdd)-v(cm)+@n.x1.ntailp[vth]-(v(vdd)-v(x1.tailp)))*1e3
echo "current_ma = $&current_ma"
echo "out_cm_v = $&out_cm_v"
echo "trip_offset_mv = $&trip_offset_mv"
echo "tail_vds_n_mv = $&tail_vds_n_mv"
echo "tail_vds_p_mv = $&tail_vds_p_mv"
echo "pair_vgs_n_mv = $&pair_vgs_n_mv"
echo "pair_vsg_p_mv = $&pair_vsg_p_mv"
echo "stack_headroom_mv = $&stack_headroom_mv"
echo "tail_linear_n_mv = $&tail_linear_n_mv"
echo "tail_linear_p_mv = $&tail_linear_p_mv"
let supply = v(vdd)
set supply = $&supply
set op_cm = $&out_cm_v

* ---------------------------------------------------------------------------
* Small signal
* ---------------------------------------------------------------------------
* Gain is taken from the stage's own input pins. Bandwidth and high-pass
* corner are taken from the source, so the input network counts.

ac dec 40 10k 100g
let port_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
let source_db = db(v(outp)-v(outn))
meas ac gain_db find port_db at=100e6
meas ac source_mid_db find source_db at=100e6
let corner_db = source_mid_db - 3
meas ac bandwidth_hz when source_db=corner_db fall=last
meas ac highpass_hz when source_db=corner_db rise=1
let gain = 10^(gain_db/20)
let bandwidth_ghz = bandwidth_hz/1e9
let highpass_mhz = highpass_hz/1e6
echo "gain_db = $&gain_db"
echo "gain = $&gain"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "highpass_mhz = $&highpass_mhz"

* ---------------------------------------------------------------------------
* Levels and calibration short
* ---------------------------------------------------------------------------

tran 0.5p 5n 0 1p
let out_diff = v(outp)-v(outn)
meas tran level_p1 find out_diff at=390p
meas tran level_p3 find out_diff at=990p
meas tran level_m1 find out_diff at=1590p
meas tran level_m3 find out_diff at=2190p
meas tran step_peak max out_diff from=100p to=400p
meas tran cm_high max v(cm) from=100p to=2500p
meas tran cm_low min v(cm) from=100p to=2500p
meas tran residual_p find out_diff at=3990p
meas tran residual_m find out_diff at=4990p
let level_mid = (level_p3+level_m3)/2
let ratio_upper = 2-3*(level_p1-level_mid)/(level_p3-level_mid)
let ratio_lower = 2-3*(level_m1-level_mid)/(level_m3-level_mid)
let rlm = ratio_upper
if ratio_lower < rlm
  let rlm = ratio_lower
end
let level_p3_mv = level_p3*1e3
let level_p1_mv = level_p1*1e3
let level_m1_mv = level_m1*1e3
let level_m3_mv = level_m3*1e3
let large_gain = (level_p3-level_m3)/0.42
let step_overshoot_pct = (step_peak-level_p1)/level_p1*100
let cm_ripple_mv = (cm_high-cm_low)*1e3
let cal_residual_mv = abs(residual_p)*1e3
if abs(residual_m)*1e3 > cal_residual_mv
  let cal_residual_mv = abs(residual_m)*1e3
end
echo "level_p3_mv = $&level_p3_mv"
echo "level_p1_mv = $&level_p1_mv"
echo "level_m1_mv = $&level_m1_mv"
echo "level_m3_mv = $&level_m3_mv"
echo "large_gain = $&large_gain"
echo "rlm = $&rlm"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "cal_residual_mv = $&cal_residual_mv"

* ---------------------------------------------------------------------------
* Calibration short against mismatch and data
* ---------------------------------------------------------------------------
* Each pair device is shifted by 10 mV in the sense that adds at the
* output. With cal low the slicers see the stage's own offset, which the
* centring takes out. With cal high they must see none of it, and none of
* the data at 4 and 8 GHz.

alter @n.x1.nnp[delvtrand] = 0.01
alter @n.x1.nnn[delvtrand] = -0.01
alter @n.x1.npp[delvtrand] = -0.01
alter @n.x1.npn[delvtrand] = 0.01
op
let shifted_offset_mv = (v(outp)-v(outn))*1e3
echo "shifted_offset_mv = $&shifted_offset_mv"
alter @vcal[pwl] = [ 0 $supply 1 $supply ]
op
let cal_shifted_offset_mv = (v(outp)-v(outn))*1e3
echo "cal_shifted_offset_mv = $&cal_shifted_offset_mv"
ac lin 5 2g 10g
let cal_feed_db = db(v(outp)-v(outn))
meas ac cal_feed_4g_db find cal_feed_db at=4g
meas ac cal_feed_8g_db find cal_feed_db at=8g
alter @n.x1.nnp[delvtrand] = 0
alter @n.x1.nnn[delvtrand] = 0
alter @n.x1.npp[delvtrand] = 0
alter @n.x1.npn[delvtrand] = 0

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* Supply and source common mode ramp up from 0 V in 100 ns. The coupling
* capacitors then charge through the bias resistors, so the run is several
* of their time constants long. Ramps of 10 ns or less can abort where a
* held slicer latch resolves during the ramp. Held to 10 ps steps the same
* ramp runs through, so the abort is numerical, and the ramp stays at 100 ns.

alter @vdd[pwl] = [ 0 0 100n $supply 1 $supply ]
alter @vcm[pwl] = [ 0 0 100n 0.5 1 0.5 ]
alter @vcal[pwl] = [ 0 0 1 0 ]
tran 10p 3u 0 200p
let startup_diff = v(outp)-v(outn)
meas tran startup_cm find v(cm) at=3u
meas tran startup_diff_end find startup_diff at=3u
meas tran startup_cm_peak max v(cm) from=100n to=3u
let startup_cm_error_mv = (startup_cm-$op_cm)*1e3
let startup_diff_mv = startup_diff_end*1e3
let startup_overshoot_mv = (startup_cm_peak-startup_cm)*1e3
echo "startup_cm_error_mv = $&startup_cm_error_mv"
echo "startup_diff_mv = $&startup_diff_mv"
echo "startup_overshoot_mv = $&startup_overshoot_mv"
.endc

.end
