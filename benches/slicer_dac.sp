slicer_dac transfer, common mode, settling and current at one corner

* ---------------------------------------------------------------------------
* slicer_dac.sp    threshold DAC transfer, settling and current
* ---------------------------------------------------------------------------

* Trapezoidal integration stalls on the full-scale code edge at ff_cold,
* so the transient run uses gear. The sparse solver put refn at -28 V at
* threshold code 35 at ff_cold, a false operating point that KLU does not
* reach, so every point is also checked against the rails and the supply
* current below.
.options method=gear klu

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Supply
Vsup       vdd      0       {vdd}

* Codes
* Each bit and its complement come from their own source, as from the logic.
* The sweeps set the dc values and solve one operating point a code, because
* a .dc sweep falls back to gmin stepping at every leg driver's flip. The
* transient run steps the threshold from -128 to +127 at 5 ns and back at
* 45 ns.
Vthr0      sthr0    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b0    sthr_b0  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr1      sthr1    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b1    sthr_b1  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr2      sthr2    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b2    sthr_b2  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr3      sthr3    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b3    sthr_b3  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr4      sthr4    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b4    sthr_b4  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr5      sthr5    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b5    sthr_b5  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr6      sthr6    0       dc 0      pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vthr_b6    sthr_b6  0       dc {vdd}  pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr7      sthr7    0       dc 0      pulse({vdd} 0 5n 20p 20p 40n 200n)
Vthr_b7    sthr_b7  0       dc {vdd}  pulse(0 {vdd} 5n 20p 20p 40n 200n)
Vtrim0     strim0   0       dc 0
Vtrim_b0   strim_b0 0       dc {vdd}
Vtrim1     strim1   0       dc 0
Vtrim_b1   strim_b1 0       dc {vdd}
Vtrim2     strim2   0       dc 0
Vtrim_b2   strim_b2 0       dc {vdd}
Vtrim3     strim3   0       dc 0
Vtrim_b3   strim_b3 0       dc {vdd}
Vtrim4     strim4   0       dc 0
Vtrim_b4   strim_b4 0       dc {vdd}
Vtrim5     strim5   0       dc 0
Vtrim_b5   strim_b5 0       dc {vdd}

* Logic output impedance
Rthr0      sthr0    thr0    1k
Rthr_b0    sthr_b0  thr_b0  1k
Rthr1      sthr1    thr1    1k
Rthr_b1    sthr_b1  thr_b1  1k
Rthr2      sthr2    thr2    1k
Rthr_b2    sthr_b2  thr_b2  1k
Rthr3      sthr3    thr3    1k
Rthr_b3    sthr_b3  thr_b3  1k
Rthr4      sthr4    thr4    1k
Rthr_b4    sthr_b4  thr_b4  1k
Rthr5      sthr5    thr5    1k
Rthr_b5    sthr_b5  thr_b5  1k
Rthr6      sthr6    thr6    1k
Rthr_b6    sthr_b6  thr_b6  1k
Rthr7      sthr7    thr7    1k
Rthr_b7    sthr_b7  thr_b7  1k
Rtrim0     strim0   trim0   1k
Rtrim_b0   strim_b0 trim_b0 1k
Rtrim1     strim1   trim1   1k
Rtrim_b1   strim_b1 trim_b1 1k
Rtrim2     strim2   trim2   1k
Rtrim_b2   strim_b2 trim_b2 1k
Rtrim3     strim3   trim3   1k
Rtrim_b3   strim_b3 trim_b3 1k
Rtrim4     strim4   trim4   1k
Rtrim_b4   strim_b4 trim_b4 1k
Rtrim5     strim5   trim5   1k
Rtrim_b5   strim_b5 trim_b5 1k

* ---------------------------------------------------------------------------
* Device under test and slicer gate load
* ---------------------------------------------------------------------------

X1 thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+  thr_b7 thr_b6 thr_b5 thr_b4 thr_b3 thr_b2 thr_b1 thr_b0
+  trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+  refp refn vdd 0 slicer_dac
Cloadp     refp     0       2f
Cloadn     refn     0       2f

.control
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* ---------------------------------------------------------------------------
* Threshold sweep, trim 0
* ---------------------------------------------------------------------------
* Signed values are listed one volt up, because compose reads a minus sign
* between list entries as a subtraction.

set thr_list = ( )
set cm_list = ( )
set idd_list = ( )
let code = -128
while code < 128
  let unsigned = code + 256*(code lt 0)
  let k = 0
  while k < 8
    let level = $supply*(floor(unsigned/2^k) - 2*floor(unsigned/2^(k+1)))
    let complement = $supply - level
    alter vthr$&k dc = $&level
    alter vthr_b$&k dc = $&complement
    let k = k + 1
  end
  op
  let out = v(refp) - v(refn) + 1
  let outcm = (v(refp) + v(refn) - v(vdd))/2 + 1
  let idd = -i(vsup)
  set thr_list = ( $thr_list $&out )
  set cm_list = ( $cm_list $&outcm )
  set idd_list = ( $idd_list $&idd )
  destroy all
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Trim sweep, threshold 0
* ---------------------------------------------------------------------------

let k = 0
while k < 8
  alter vthr$&k dc = 0
  alter vthr_b$&k dc = $supply
  let k = k + 1
end

set trim_list = ( )
let code = -32
while code < 32
  let unsigned = code + 64*(code lt 0)
  let k = 0
  while k < 6
    let level = $supply*(floor(unsigned/2^k) - 2*floor(unsigned/2^(k+1)))
    let complement = $supply - level
    alter vtrim$&k dc = $&level
    alter vtrim_b$&k dc = $&complement
    let k = k + 1
  end
  op
  let out = v(refp) - v(refn) + 1
  let outcm = (v(refp) + v(refn) - v(vdd))/2 + 1
  let idd = -i(vsup)
  set trim_list = ( $trim_list $&out )
  set cm_list = ( $cm_list $&outcm )
  set idd_list = ( $idd_list $&idd )
  destroy all
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Static figures
* ---------------------------------------------------------------------------

op
compose thr_shifted values $thr_list
compose trim_shifted values $trim_list
compose cm_shifted values $cm_list
let thr_curve  = thr_shifted - 1
let trim_curve = trim_shifted - 1
let cm_curve   = cm_shifted - 1
compose idd_curve values $idd_list

let thr_max   = thr_curve[255]
let thr_min   = thr_curve[0]
let thr_lsb   = (thr_max - thr_min)/255
let steps     = thr_curve[1,255] - thr_curve[0,254]
let ideal     = thr_min + thr_lsb*vector(256)
let dnl_max   = vecmax(abs(steps/thr_lsb - 1))
let inl_max   = vecmax(abs(thr_curve - ideal))/thr_lsb
let step_min  = vecmin(steps)/thr_lsb
let trim_max  = trim_curve[63]
let trim_min  = trim_curve[0]
let trim_lsb  = (trim_max - trim_min)/63
let tsteps    = trim_curve[1,63] - trim_curve[0,62]
let trim_dnl  = vecmax(abs(tsteps/trim_lsb - 1))
set half_lsb  = "$&thr_lsb"
set thr_top   = "$&thr_max"

* false operating points
let outside_thr  = vecmax(abs(cm_curve[0,255]) + abs(thr_curve)/2) gt $supply/2
let outside_trim = vecmax(abs(cm_curve[256,319]) + abs(trim_curve)/2) gt $supply/2
let wild_supply  = (vecmin(idd_curve) le 0) + (vecmax(idd_curve) gt 1e-3)
let false_points = outside_thr + outside_trim + wild_supply

let thr_max_mv      = thr_max*1e3
let thr_min_mv      = thr_min*1e3
let thr_lsb_mv      = thr_lsb*1e3
let zero_code_mv    = thr_curve[128]*1e3
let trim_max_mv     = trim_max*1e3
let trim_min_mv     = trim_min*1e3
let trim_lsb_mv     = trim_lsb*1e3
let out_cm_mv     = vecmax(abs(cm_curve))*1e3
let current_ua      = vecmax(idd_curve)*1e6
* A false point leaves the static figures out, so that their rows fail.
if false_points > 0
  echo "false operating point: a reference beyond the rails or the supply current beyond 0 to 1 mA"
else
  echo "thr_max_mv = $&thr_max_mv"
  echo "thr_min_mv = $&thr_min_mv"
  echo "thr_lsb_mv = $&thr_lsb_mv"
  echo "zero_code_mv = $&zero_code_mv"
  echo "dnl_max_lsb = $&dnl_max"
  echo "inl_max_lsb = $&inl_max"
  echo "step_min_lsb = $&step_min"
  echo "trim_max_mv = $&trim_max_mv"
  echo "trim_min_mv = $&trim_min_mv"
  echo "trim_lsb_mv = $&trim_lsb_mv"
  echo "trim_dnl_max_lsb = $&trim_dnl"
  echo "out_cm_mv = $&out_cm_mv"
  echo "current_ua = $&current_ua"
end

* ---------------------------------------------------------------------------
* Full-scale steps, up at 5 ns and down at 45 ns
* ---------------------------------------------------------------------------

let k = 0
while k < 6
  alter vtrim$&k dc = 0
  alter vtrim_b$&k dc = $supply
  let k = k + 1
end
let k = 0
while k < 7
  alter vthr$&k dc = 0
  alter vthr_b$&k dc = $supply
  let k = k + 1
end
alter vthr7 dc = $supply
alter vthr_b7 dc = 0

tran 1p 85n 0 10p
let vstep     = v(refp) - v(refn)
meas tran final_up   find vstep at=44.9n
meas tran final_down find vstep at=84.9n
let late_up   = (time gt 5n) and (time lt 45n) and (abs(vstep - final_up) gt $half_lsb/2)
let late_down = (time gt 45n) and (abs(vstep - final_down) gt $half_lsb/2)
let settle_up   = vecmax(time*late_up) - 5n
let settle_down = vecmax(time*late_down) - 45n
let settle_ns   = 1e9*(settle_up + settle_down + abs(settle_up - settle_down))/2
let final_error_mv = 1e3*abs(final_up - $thr_top)
echo "settle_ns = $&settle_ns"
echo "settle_final_error_mv = $&final_error_mv"
.endc

.end
