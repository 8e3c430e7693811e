rc_cal sign-off deck: replica RC flip time against clk1g

* ---------------------------------------------------------------------------
* rc_cal.sp    RC calibration flip time and count at each corner
* ---------------------------------------------------------------------------

* Supply, reset and swap
* The logic holds rst high, then releases it on a clk1g edge and counts the
* edges until flip changes, once with swap low and once with swap high, and
* adds the two counts. Here rst falls at 20 ns.
Vdd     vdd       0         {vdd}
Vrst    rst       0         pwl(0 {vdd} 20n {vdd} 20.01n 0)
Vswap   swap      0         0

* Cell, with a flip-flop's input as its load
Xcal    rst       swap      flip      vdd       0         rc_cal
Cload   flip      0         0.5f

* Ideal flip time, ln 2 times the replica's R C, read back as a voltage
Videal  ideal     0         {80k*rscale*1.8p*cscale*0.6931472*1e9}

.control
set noaskquit

* Inputs straight
tran 50p 240n 0 50p
let vhalf = v(vdd)[0] / 2
meas tran release when v(rst)=vhalf fall=1
meas tran flipped when v(flip)=vhalf rise=1 from=20n
meas tran rep_start find v(xcal.rep) at=19.9n
meas tran flip_early max v(flip) from=20n to=40n
let rc_cal_flip_ns   = (flipped - release) * 1e9
let rc_cal_reset_mv  = rep_start * 1e3
let rc_cal_early_v   = flip_early
echo "rc_cal_flip_ns = $&rc_cal_flip_ns"
echo "rc_cal_reset_mv = $&rc_cal_reset_mv"
echo "rc_cal_early_v = $&rc_cal_early_v"
set straight_ns = "$&rc_cal_flip_ns"
let supply = v(vdd)[0]
set supply = "$&supply"

* Inputs swapped
alter vswap dc = $supply
tran 50p 240n 0 50p
let vhalf = v(vdd)[0] / 2
meas tran release when v(rst)=vhalf fall=1
meas tran flipped when v(flip)=vhalf fall=1 from=20n
meas tran flip_early min v(flip) from=20n to=40n
let rc_cal_flip_swapped_ns = (flipped - release) * 1e9
let rc_cal_early_swapped_v = v(vdd)[0] - flip_early
echo "rc_cal_flip_swapped_ns = $&rc_cal_flip_swapped_ns"
echo "rc_cal_early_swapped_v = $&rc_cal_early_swapped_v"

* Both runs
let rc_cal_mean_ns   = ($straight_ns + rc_cal_flip_swapped_ns) / 2
let rc_cal_count     = floor($straight_ns) + floor(rc_cal_flip_swapped_ns)
let rc_cal_ideal_ns  = v(ideal)[0]
let rc_cal_error_pct = (rc_cal_mean_ns / rc_cal_ideal_ns - 1) * 100
echo "rc_cal_mean_ns = $&rc_cal_mean_ns"
echo "rc_cal_count = $&rc_cal_count"
echo "rc_cal_ideal_ns = $&rc_cal_ideal_ns"
echo "rc_cal_error_pct = $&rc_cal_error_pct"
.endc

.end
