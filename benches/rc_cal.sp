rc_cal sign-off deck: replica RC flip time against clk1g

* ---------------------------------------------------------------------------
* rc_cal.sp    RC calibration flip time and count at each corner
* ---------------------------------------------------------------------------

* Supply and reset
* The logic holds rst high, then releases it on a clk1g edge and counts the
* edges until it samples flip high. Here rst falls at 20 ns.
Vdd     vdd       0         {vdd}
Vrst    rst       0         pwl(0 {vdd} 20n {vdd} 20.01n 0)

* Cell, with a flip-flop's input as its load
Xcal    rst       flip      vdd       0         rc_cal
Cload   flip      0         0.5f

* Ideal flip time, ln 2 times the replica's R C, read back as a voltage
Videal  ideal     0         {80k*rscale*1.8p*cscale*0.6931472*1e9}

.control
set noaskquit

* Release and flip
tran 20p 240n 0 20p
let vhalf = v(vdd)[0] / 2
meas tran release when v(rst)=vhalf fall=1
meas tran flipped when v(flip)=vhalf rise=1 from=20n
meas tran rep_start find v(xcal.rep) at=19.9n
meas tran flip_early max v(flip) from=20n to=40n
let rc_cal_flip_ns     = (flipped - release) * 1e9
let rc_cal_count       = floor(rc_cal_flip_ns)
let rc_cal_ideal_ns    = v(ideal)[0]
let rc_cal_error_pct   = (rc_cal_flip_ns / rc_cal_ideal_ns - 1) * 100
let rc_cal_reset_mv    = rep_start * 1e3
let rc_cal_early_v     = flip_early
echo "rc_cal_flip_ns = $&rc_cal_flip_ns"
echo "rc_cal_count = $&rc_cal_count"
echo "rc_cal_ideal_ns = $&rc_cal_ideal_ns"
echo "rc_cal_error_pct = $&rc_cal_error_pct"
echo "rc_cal_reset_mv = $&rc_cal_reset_mv"
echo "rc_cal_early_v = $&rc_cal_early_v"
.endc

.end
