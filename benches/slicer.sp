slicer resolution, threshold map, aperture and supply current
* ---------------------------------------------------------------------------
* slicer.sp    StrongARM slicer at its working points
* ---------------------------------------------------------------------------

.param vcm    = {vdd/2}
.param vt     = 0
.param center = 0
.param od     = 0
.param slope  = 0
.param amp    = 0
.param tx     = 1n
.param cklo   = 0
.param rsource = 1k
.param csource = 0
.param rdiff  = 0
.param rcm    = 0

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
* Two inverters stand in for the end of the clock buffer. They have their own
* supply so that i(vdd) is the slicer's alone.

Vdd     vdd    0      {vdd}
Vddck   vddck  0      {vdd}
Vck     ck0    0      pulse({cklo} {vdd} 40p 10p 10p 52.5p 125p)
Nck1p   ck1    ck0    vddck  vddck  pmos_slvt l=20n nfin=2
Nck1n   ck1    ck0    0      0      nmos_slvt l=20n nfin=2
Nck2p   clk    ck1    vddck  vddck  pmos_slvt l=20n nfin=6
Nck2n   clk    ck1    0      0      nmos_slvt l=20n nfin=6
Cwck    clk    0      1f

* ---------------------------------------------------------------------------
* Gain stage at its operating point
* ---------------------------------------------------------------------------
* Its output network is measured at 4 GHz at the start of the control
* section and set into the data source below. It has its own supply so that
* i(vdd) stays the slicer's.

Vddgs   vddgs  0      {vdd}
Vgsin   gsin   0      {vdd/2}
Xgs     gsin   gsin   0      gsp    gsn    gscm   vddgs  0  gain_stage
Igs     gsn    gsp    dc 0 ac 1

* ---------------------------------------------------------------------------
* Data through the gain stage's output network
* ---------------------------------------------------------------------------
* The input is center + od*sq + slope*time + amp*stepwave (differential).
* The square wave flips the sign of od 80 ps after every rising clock edge,
* so each decision has the previous one against it. Each side sees the gain
* stage's measured resistance and capacitance, and 8 fF stands for the other
* five slicers on it.

Vsq     sq       0    pulse(-1 1 130p 5p 5p 120p 250p)
Vstep   stepwave 0    pulse(-1 1 {tx-5p} 10p 10p 2n 4n)
Bip     ips    0      V = {vcm} + 0.5*({center} + {od}*v(sq) + {slope}*time + {amp}*v(stepwave))
Bin     ins    0      V = {vcm} - 0.5*({center} + {od}*v(sq) + {slope}*time + {amp}*v(stepwave))
Rip     ips    inpb   {rsource}
Rin     ins    innb   {rsource}
Cip     inpb   0      {8f + csource}
Cin     innb   0      {8f + csource}
Vprobe  inpb   inp    dc 0 ac 1
Vprobn  innb   inn    dc 0

* ---------------------------------------------------------------------------
* Threshold DAC output network
* ---------------------------------------------------------------------------
* The DAC's output network is its resistor ladders and wiring, so it follows
* rscale and cscale alone (43.14 kohm, 65.24 fF to ground and 8.00 fF across
* at tt, from the mismatch bench's DAC network run on the DAC of commit
* 77327e0, within 0.1% of rscale and cscale at ss_hot and ff_cold). It is
* written out rather than instantiated, because the DAC's static transistors
* would triple the run time.
*
* Under the slicer's kickback the network settles with a time constant of
* 2.2 to 4.4 ns. Each run's operating point therefore puts the references
* rdiff and rcm away from vt and vcm, where a settled run has found them,
* and the sources step back 10 ps later, ahead of the first clock edge.

Vrp     rps    0      pwl(0 {vcm + vt/2 + rcm + rdiff/2} 10p {vcm + vt/2})
Vrn     rns    0      pwl(0 {vcm - vt/2 + rcm - rdiff/2} 10p {vcm - vt/2})
Rrp     rps    refp   {43.14k*rscale}
Rrn     rns    refn   {43.14k*rscale}
Crp     refp   0      {65.24f*cscale}
Crn     refn   0      {65.24f*cscale}
Crx     refp   refn   {8.00f*cscale}

* ---------------------------------------------------------------------------
* Slicer and demultiplexer load
* ---------------------------------------------------------------------------

X1      inp inn refp refn clk q qb vdd 0 slicer
Cq      q      0      0.8f
Cqb     qb     0      0.8f

.control
set period = 125e-12

* ---------------------------------------------------------------------------
* Gain stage output network
* ---------------------------------------------------------------------------
* Each side as a resistance and a capacitance to ground, the parallel
* equivalent of half the differential impedance at 4 GHz.

op
ac lin 1 4g 4g
let yside = 2/(v(gsp) - v(gsn))
let gs_ohm = 1/real(yside)
let gs_farad = imag(yside)/(2*pi*4e9)
if gs_ohm < 10 | gs_ohm > 1e5 | gs_farad < 0
  echo "error: gain stage output network not measured"
  quit 1
end
let gs_ff = gs_farad*1e15
echo "source_ohm = $&gs_ohm"
echo "source_ff = $&gs_ff"
alterparam rsource = $&gs_ohm
alterparam csource = $&gs_farad
destroy all

* ---------------------------------------------------------------------------
* Threshold and resolution at each working point
* ---------------------------------------------------------------------------
* The threshold is found by a coarse rising ramp and then fine rising and
* falling ramps, whose mean removes the hysteresis. Each flip is placed half a
* step back from the ramp value at its edge. The resolution run then alternates
* so that every decision sees 2 mV past the flip point of its own direction.
* Results cross from one run to the next as shell variables, because vectors
* stay in their own plot. Any failed step stops the deck with exit code 1.

foreach vtv 0 0.2 -0.2 0.3 -0.3
  set label = thr0
  if $vtv > 0.1
    set label = thr_p200
  end
  if $vtv > 0.25
    set label = thr_p300
  end
  if $vtv < -0.1
    set label = thr_m200
  end
  if $vtv < -0.25
    set label = thr_m300
  end
  alterparam vt = $vtv
  alterparam od = 0
  alterparam amp = 0
  alterparam rdiff = 0
  alterparam rcm = 0

  * settling run, 12 ns 20 mV below the threshold
  * No decision is read here, so the run takes a 2 ps step limit (5 ps
  * stopped at ff_cold with doubled wires). The settled references are
  * those at 12 ns carried on to the end of their exponential, from their
  * move over the last 4 ns and the network's time constant. The first
  * clock cycle moves them by up to 0.15 mV from the operating point, so
  * the later runs start them at the settled value less this run's
  * distance from it after one cycle, carried back to time zero.
  let start = $vtv - 0.020
  alterparam center = $&start
  alterparam slope = 0
  reset
  tran 0.5p 12n 0 2p
  let vhalf = v(vdd)[0]/2
  set vhalfv = "$&vhalf"
  let vsup = v(vdd)[0]
  set vsupv = "$&vsup"
  let tfirst = -1
  meas tran tfirst when v(clk)=$vhalfv rise=1 > /dev/null
  if tfirst < 0
    echo "error: no clock edge in the settling run of $label"
    quit 1
  end
  let tone = tfirst - 10e-12 + $period
  let tlast = tfirst - 10e-12 + floor((12e-9 - tfirst)/$period)*$period
  let tbefore = tlast - 4e-9
  let refdiff = v(refp) - v(refn)
  let refcm = (v(refp) + v(refn))/2
  let diff_one = -1
  let cm_one = -1
  let diff_before = -1
  let cm_before = -1
  let diff_last = -1
  let cm_last = -1
  meas tran diff_one find refdiff at=$&tone > /dev/null
  meas tran cm_one find refcm at=$&tone > /dev/null
  meas tran diff_before find refdiff at=$&tbefore > /dev/null
  meas tran cm_before find refcm at=$&tbefore > /dev/null
  meas tran diff_last find refdiff at=$&tlast > /dev/null
  meas tran cm_last find refcm at=$&tlast > /dev/null
  if cm_one < 0 | cm_before < 0 | cm_last < 0
    echo "error: settling references of $label not read"
    quit 1
  end
  let rnet = @rrp[resistance]
  let tau_cm = rnet*@crp[capacitance]
  let tau_diff = rnet*(@crp[capacitance] + 2*@crx[capacitance])
  let diff_settled = diff_last + (diff_last - diff_before)/(exp(4e-9/tau_diff) - 1)
  let cm_settled = cm_last + (cm_last - cm_before)/(exp(4e-9/tau_cm) - 1)
  let preset_diff = (diff_settled - diff_one)*exp(tone/tau_diff)
  let preset_cm = (cm_settled - cm_one)*exp(tone/tau_cm)
  let settle_diff_mv = (diff_settled - $vtv)*1e3
  let settle_cm_mv = (cm_settled - $vhalfv)*1e3
  echo "ref_settle_diff_mv_$label = $&settle_diff_mv"
  echo "ref_settle_cm_mv_$label = $&settle_cm_mv"
  alterparam rdiff = $&preset_diff
  alterparam rcm = $&preset_cm

  * coarse rising ramp, 2 mV a cycle from 20 mV below
  alterparam slope = 1.6e7
  reset
  tran 0.5p 2.8n 0 0.5p
  let tfirst = -1
  let tflip = -1
  meas tran tfirst when v(clk)=$vhalfv rise=1 > /dev/null
  meas tran tflip when v(q)=$vhalfv rise=1 from=200p > /dev/null
  if tfirst < 0 | tflip < 0
    echo "error: coarse threshold of $label not found"
    quit 1
  end
  set tfirstv = "$&tfirst"
  let edge = tfirst + floor((tflip - tfirst)/$period)*$period
  let coarse = start + 1.6e7*edge
  set coarsev = "$&coarse"

  * fine rising ramp, 0.2 mV a cycle. It starts two coarse steps below,
  * because a decision of under 1 mV overdrive on the coarse ramp can flip
  * q one cycle late, and a ramp that starts above the threshold never sees
  * a rising edge.
  let start = $coarsev - 0.0045
  alterparam center = $&start
  alterparam slope = 1.6e6
  reset
  tran 0.5p 3.6n 0 0.5p
  let tflip = -1
  meas tran tflip when v(q)=$vhalfv rise=1 from=200p > /dev/null
  if tflip < 0
    echo "error: rising threshold of $label not found"
    quit 1
  end
  let edge = $tfirstv + floor((tflip - $tfirstv)/$period)*$period
  let rising = start + 1.6e6*edge - 0.1e-3
  set risingv = "$&rising"

  * fine falling ramp, from 1.1 mV above the coarse threshold, which lies at
  * or above the threshold
  let start = $coarsev + 0.0011
  alterparam center = $&start
  alterparam slope = -1.6e6
  reset
  tran 0.5p 3.6n 0 0.5p
  let tflip = -1
  meas tran tflip when v(q)=$vhalfv fall=1 from=200p > /dev/null
  if tflip < 0
    echo "error: falling threshold of $label not found"
    quit 1
  end
  let edge = $tfirstv + floor((tflip - $tfirstv)/$period)*$period
  let falling = start - 1.6e6*edge + 0.1e-3
  let threshold = ($risingv + falling)/2
  let hysteresis = ($risingv - falling)/2
  set threshold_$label = "$&threshold"
  let threshold_mv = threshold*1e3
  let hysteresis_mv = hysteresis*1e3
  let rising_mv = $risingv*1e3
  let falling_mv = falling*1e3
  echo "thr_in_mv_$label = $&threshold_mv"
  echo "hyst_mv_$label = $&hysteresis_mv"
  echo "thr_rise_mv_$label = $&rising_mv"
  echo "thr_fall_mv_$label = $&falling_mv"

  * 2 mV past the threshold that applies after the opposite decision, from
  * the settled references, so that the decisions are read from the 5th edge
  let swing = 2e-3 + hysteresis
  if swing < 0.5e-3
    echo "error: hysteresis of $label too large for a 2 mV test"
    quit 1
  end
  alterparam center = $&threshold
  alterparam slope = 0
  alterparam od = $&swing
  reset
  tran 0.25p 1070p 0 0.25p
  let worst = 0
  foreach k 5 6 7 8
    let tclock = -1
    let tq = -1
    let tqb = -1
    meas tran tclock when v(clk)=$vhalfv rise=$k > /dev/null
    let tlimit = tclock + $period
    meas tran tq when v(q)=$vhalfv cross=1 from=$&tclock to=$&tlimit > /dev/null
    meas tran tqb when v(qb)=$vhalfv cross=1 from=$&tclock to=$&tlimit > /dev/null
    if tclock < 0 | tq < 0 | tqb < 0
      echo "error: no decision at edge $k for $label"
      quit 1
    end
    let worst = max(worst, max(tq, tqb) - tclock)
  end
  let worst_ps = worst*1e12
  echo "res_ps_$label = $&worst_ps"
end

* ---------------------------------------------------------------------------
* Threshold gain
* ---------------------------------------------------------------------------

let gain200 = ($threshold_thr_p200 - $threshold_thr_m200)/0.4
let gain300 = ($threshold_thr_p300 - $threshold_thr_m300)/0.6
echo "thr_gain_200 = $&gain200"
echo "thr_gain_300 = $&gain300"

* ---------------------------------------------------------------------------
* Clock to output and supply current at 50 mV
* ---------------------------------------------------------------------------

alterparam vt = 0
alterparam rdiff = 0
alterparam rcm = 0
alterparam center = $threshold_thr0
alterparam slope = 0
alterparam od = 50m
reset
tran 0.25p 1070p 0 0.25p
let worst = 0
foreach k 5 6 7 8
  let tclock = -1
  let tq = -1
  let tqb = -1
  meas tran tclock when v(clk)=$vhalfv rise=$k > /dev/null
  let tlimit = tclock + $period
  meas tran tq when v(q)=$vhalfv cross=1 from=$&tclock to=$&tlimit > /dev/null
  meas tran tqb when v(qb)=$vhalfv cross=1 from=$&tclock to=$&tlimit > /dev/null
  if tclock < 0 | tq < 0 | tqb < 0
    echo "error: no decision at edge $k at 50 mV"
    quit 1
  end
  let worst = max(worst, max(tq, tqb) - tclock)
end
let worst_ps = worst*1e12
echo "clk_to_q_ps = $&worst_ps"

let tstart = -1
let tstop = -1
let iavg = 0
meas tran tstart when v(clk)=$vhalfv rise=5 > /dev/null
meas tran tstop when v(clk)=$vhalfv rise=7 > /dev/null
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop > /dev/null
if tstart < 0 | tstop < 0 | iavg >= 0
  echo "error: supply current not measured"
  quit 1
end
let supply_ua = -iavg*1e6
let power_uw = supply_ua*$vsupv
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

* ---------------------------------------------------------------------------
* Kickback onto the source impedances
* ---------------------------------------------------------------------------
* A steady input 20 mV above the threshold, over one whole cycle.

alterparam od = 0
let above = $threshold_thr0 + 0.02
alterparam center = $&above
reset
tran 0.25p 450p 0 0.25p
let indiff = v(inp) - v(inn)
let incm = (v(inp) + v(inn))/2
let refdiff = v(refp) - v(refn)
let tfrom = $tfirstv + $period - 5e-12
let tto = tfrom + $period
let kick_diff = -1
let kick_cm = -1
let kick_ref = -1
meas tran kick_diff pp indiff from=$&tfrom to=$&tto > /dev/null
meas tran kick_cm pp incm from=$&tfrom to=$&tto > /dev/null
meas tran kick_ref pp refdiff from=$&tfrom to=$&tto > /dev/null
if kick_diff < 0 | kick_cm < 0 | kick_ref < 0
  echo "error: kickback not measured"
  quit 1
end
let kick_diff_mv = kick_diff*1e3
let kick_cm_mv = kick_cm*1e3
let kick_ref_mv = kick_ref*1e3
echo "kick_in_diff_mv = $&kick_diff_mv"
echo "kick_in_cm_mv = $&kick_cm_mv"
echo "kick_ref_diff_mv = $&kick_ref_mv"

* ---------------------------------------------------------------------------
* Aperture
* ---------------------------------------------------------------------------
* A 200 mV step through the threshold is moved across the second clock edge
* by bisection. The aperture is where the pin voltage crosses the threshold
* in the last run, measured from the edge.

let tedge = $tfirstv + $period
set tedgev = "$&tedge"
let qread = tedge + 110e-12
set qreadv = "$&qread"
set aperture_sumv = 0
foreach direction 1 -1
  let height = 0.1*$direction
  alterparam center = $threshold_thr0
  alterparam amp = $&height
  let early = $tedgev - 50e-12
  let late = $tedgev + 50e-12
  set earlyv = "$&early"
  set latev = "$&late"
  repeat 11
    let middle = ($earlyv + $latev)/2
    set middlev = "$&middle"
    alterparam tx = $middlev
    reset
    tran 0.25p 300p 0 0.25p
    let qend = -1
    meas tran qend find v(q) at=$qreadv > /dev/null
    if qend < -0.5
      echo "error: aperture decision not read"
      quit 1
    end
    let seen = (qend - $vhalfv)*$direction
    if seen > 0
      set earlyv = $middlev
    else
      set latev = $middlev
    end
  end
  let middle = ($earlyv + $latev)/2
  set middlev = "$&middle"
  if abs(middle - $tedgev) > 49e-12
    echo "error: aperture outside the bisection window"
    quit 1
  end
  alterparam tx = $middlev
  reset
  tran 0.25p 300p 0 0.25p
  let indiff = v(inp) - v(inn)
  let tfrom = $middlev - 20e-12
  let tcross = -1
  meas tran tcross when indiff=$threshold_thr0 cross=1 from=$&tfrom > /dev/null
  if tcross < 0
    echo "error: aperture crossing not found"
    quit 1
  end
  let aperture = (tcross - $tedgev)*1e12
  if $direction > 0
    echo "aperture_rise_ps = $&aperture"
  else
    echo "aperture_fall_ps = $&aperture"
  end
  let aperture_sum = $aperture_sumv + aperture
  set aperture_sumv = "$&aperture_sum"
end
let aperture_mean = $aperture_sumv/2
echo "aperture_ps = $&aperture_mean"

* ---------------------------------------------------------------------------
* Input capacitance at 8 GHz
* ---------------------------------------------------------------------------
* Small-signal at two frozen states: reset (clock low) and after a decision
* (clock high, 50 mV input).

alterparam amp = 0
alterparam tx = 1n
alterparam center = $threshold_thr0
reset
ac lin 1 8e9 8e9
let cin_reset = imag(i(vprobe)/v(inp))/(2*pi*8e9)*1e15
echo "cin_reset_ff = $&cin_reset"
set cin_resetv = "$&cin_reset"
let above = $threshold_thr0 + 0.05
alterparam center = $&above
alterparam cklo = $vsupv
reset
ac lin 1 8e9 8e9
let cin_eval = imag(i(vprobe)/v(inp))/(2*pi*8e9)*1e15
echo "cin_eval_ff = $&cin_eval"
let cin = max($cin_resetv, cin_eval)
echo "cin_ff = $&cin"

.endc

.end
