demux_timing sampling margins and bit order of both slicer groups

* ---------------------------------------------------------------------------
* demux_timing.sp    demultiplexer margins over the slicer delay range
* ---------------------------------------------------------------------------

.param period  = 125p
.param edge    = 16.7p
.param start   = 20p
.param edge0   = 40p
.param edge1   = 100p
.csparam vsupply = {vdd}

* ---------------------------------------------------------------------------
* Supplies, clocks and reset
* ---------------------------------------------------------------------------
* The divider and the two demuxes have supplies of their own so that their
* power is read alone. rst_n is released just after a falling edge of clk0b
* and well before the next one, so the first word boundary is the same at
* every corner.

Vdd      vdd     0  {vdd}
Vddc     vddc    0  {vdd}
Vddm     vddm    0  {vdd}
Vrst     rst_n   0  pwl(0 0 260p 0 270p {vdd})

Vclk0    src0    0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vclk180  src180  0  pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
Rclk0    src0    clk0    50
Rclk180  src180  clk180  50

* ---------------------------------------------------------------------------
* Clock path
* ---------------------------------------------------------------------------
* Three slicer clock inputs per phase stand in as 2 fF each until the slicer
* cell exists, and the logic's clock inputs as 2 fF each.

Xbuf     clk0 clk180 clk0b clk180b vdd 0  clock_buffer
Xdiv     clk0b clk180b rst_n clk4g0 clk4g180 clk2g clk1g vddc 0  divider

Cslice0  clk0b    0  {3*2f}
Cslice1  clk180b  0  {3*2f}
Clogic2  clk2g    0  2f
Clogic1  clk1g    0  2f

* ---------------------------------------------------------------------------
* Slicer outputs
* ---------------------------------------------------------------------------
* Bit n of a group changes after rising edge n of its buffered clock, whose
* first rising edge (edge0 or edge1) a short first run finds. In words 2 and 3
* every even bit settles 65 ps after its edge and the next bit changes 5 ps
* after the next edge, the limits that the slicer range (15 to 50 ps) and the
* margins (15 ps setup, 10 ps hold) allow together. Words 4 and 5 do the same
* for the odd bits, and the other bits change 32.5 ps after their edge.

* Group clk0
Vd0    p0  0  pwl(
+ 0 {vdd}  275p {vdd} 290p 0  557.5p 0 572.5p {vdd}
+ 622.5p {vdd} 637.5p 0  872.5p 0 887.5p {vdd}
+ 1122.5p {vdd} 1137.5p 0  1307.5p 0 1322.5p {vdd}
+ 1497.5p {vdd} 1512.5p 0  1682.5p 0 1697.5p {vdd}
+ 1747.5p {vdd} 1762.5p 0  2432.5p 0 2447.5p {vdd}
+ 2497.5p {vdd} 2512.5p 0
+ ) td={edge0}
Rd0    p0  d0  500

* Group clk180
Vd1    p1  0  pwl(
+ 0 {vdd}  150p {vdd} 165p 0  400p 0 415p {vdd}
+ 622.5p {vdd} 637.5p 0  1057.5p 0 1072.5p {vdd}
+ 1122.5p {vdd} 1137.5p 0  1307.5p 0 1322.5p {vdd}
+ 1372.5p {vdd} 1387.5p 0  1682.5p 0 1697.5p {vdd}
+ 1747.5p {vdd} 1762.5p 0  1932.5p 0 1947.5p {vdd}
+ 1997.5p {vdd} 2012.5p 0  2182.5p 0 2197.5p {vdd}
+ 2432.5p {vdd} 2447.5p 0  2497.5p 0 2512.5p {vdd}
+ 2650p {vdd} 2665p 0
+ ) td={edge1}
Rd1    p1  d1  500

* ---------------------------------------------------------------------------
* Demuxes and their loads
* ---------------------------------------------------------------------------
* One demux per group is simulated. Each of the other two in its group is
* replaced by the first inverters of its local clocks, loaded as in the cell,
* since that is all that the divider sees of it.

Xdm0     d0 clk4g0   clk2g q3_0 q2_0 q1_0 q0_0 vddm 0  demux
Xdm1     d1 clk4g180 clk2g q3_1 q2_1 q1_1 q0_1 vddm 0  demux

Cq0_0   q0_0  0  0.5f
Cq1_0   q1_0  0  0.5f
Cq2_0   q2_0  0  0.5f
Cq3_0   q3_0  0  0.5f
Cq0_1   q0_1  0  0.5f
Cq1_1   q1_1  0  0.5f
Cq2_1   q2_1  0  0.5f
Cq3_1   q3_1  0  0.5f

* Stand-ins for the other four demuxes
Nla4p   la4  clk4g0   vdd  vdd  pmos_slvt  l=20n  nfin=3
Nla4n   la4  clk4g0   0    0    nmos_slvt  l=20n  nfin=2
Cla4    la4  0  1.5f
Nlb4p   lb4  clk4g0   vdd  vdd  pmos_slvt  l=20n  nfin=3
Nlb4n   lb4  clk4g0   0    0    nmos_slvt  l=20n  nfin=2
Clb4    lb4  0  1.5f
Nlc4p   lc4  clk4g180 vdd  vdd  pmos_slvt  l=20n  nfin=3
Nlc4n   lc4  clk4g180 0    0    nmos_slvt  l=20n  nfin=2
Clc4    lc4  0  1.5f
Nld4p   ld4  clk4g180 vdd  vdd  pmos_slvt  l=20n  nfin=3
Nld4n   ld4  clk4g180 0    0    nmos_slvt  l=20n  nfin=2
Cld4    ld4  0  1.5f
Nla2p   la2  clk2g    vdd  vdd  pmos_slvt  l=20n  nfin=4
Nla2n   la2  clk2g    0    0    nmos_slvt  l=20n  nfin=3
Cla2    la2  0  3f
Nlb2p   lb2  clk2g    vdd  vdd  pmos_slvt  l=20n  nfin=4
Nlb2n   lb2  clk2g    0    0    nmos_slvt  l=20n  nfin=3
Clb2    lb2  0  3f
Nlc2p   lc2  clk2g    vdd  vdd  pmos_slvt  l=20n  nfin=4
Nlc2n   lc2  clk2g    0    0    nmos_slvt  l=20n  nfin=3
Clc2    lc2  0  3f
Nld2p   ld2  clk2g    vdd  vdd  pmos_slvt  l=20n  nfin=4
Nld2n   ld2  clk2g    0    0    nmos_slvt  l=20n  nfin=3
Cld2    ld2  0  3f

.control
let half = vsupply/2
let period_s = 125e-12
compose pattern0 values 1 1 0 0 1 0 0 1 1 0 1 1 0 1 0 0 0 0 0 1 0 0 0 0
compose pattern1 values 1 0 0 1 1 0 0 0 1 0 1 0 0 1 0 1 0 1 1 0 1 0 0 0

* ---------------------------------------------------------------------------
* First buffered clock edges
* ---------------------------------------------------------------------------

tran 0.5p 250p 0 0.5p
meas tran first0 when v(clk0b)=$&half rise=1
meas tran first1 when v(clk180b)=$&half rise=1
set first0 = $&first0
set first1 = $&first1
alterparam edge0 = $first0
alterparam edge1 = $first1
reset
tran 0.5p 2950p 0 0.5p

* ---------------------------------------------------------------------------
* Bit check
* ---------------------------------------------------------------------------
* The word captured on rising edge m of clk2g (m counts from 0) holds bits
* 4(m-1) to 4(m-1)+3 of both groups, q0 first.

let errors = 0
let bits = 0
let word = 2
while word le 5
  let edge_count = word + 1
  let capture = 0
  meas tran capture when v(clk2g)=$&half rise=$&edge_count
  let errors = errors + 8*(capture lt 1e-10)
  let n = 4*(word - 1)
  let level = -1
  meas tran level find v(q0_0) at=$&capture
  let errors = errors + abs((level gt half) - pattern0[n+0]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q1_0) at=$&capture
  let errors = errors + abs((level gt half) - pattern0[n+1]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q2_0) at=$&capture
  let errors = errors + abs((level gt half) - pattern0[n+2]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q3_0) at=$&capture
  let errors = errors + abs((level gt half) - pattern0[n+3]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q0_1) at=$&capture
  let errors = errors + abs((level gt half) - pattern1[n+0]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q1_1) at=$&capture
  let errors = errors + abs((level gt half) - pattern1[n+1]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q2_1) at=$&capture
  let errors = errors + abs((level gt half) - pattern1[n+2]) + (level lt -0.5)
  let level = -1
  meas tran level find v(q3_1) at=$&capture
  let errors = errors + abs((level gt half) - pattern1[n+3]) + (level lt -0.5)
  let bits = bits + 8
  let word = word + 1
end

* ---------------------------------------------------------------------------
* Stage 1 sampling instants
* ---------------------------------------------------------------------------
* An input gate closes midway between the crossings of its two clock phases.
* Each instant is taken against the slicer clock edge before it, and the raw
* setup margin counts from the latest settling (50 ps after that edge), the
* raw hold margin to the earliest change (15 ps after the next edge).

meas tran gate_n00 when v(xdm0.c4n)=$&half fall=5
meas tran gate_p00 when v(xdm0.c4p)=$&half rise=5
let instant = (gate_n00 + gate_p00)/2 - $first0 - 40e-12
let sample_00 = instant - period_s*floor(instant/period_s) + 40e-12
meas tran gate_n01 when v(xdm0.c4n)=$&half rise=5
meas tran gate_p01 when v(xdm0.c4p)=$&half fall=5
let instant = (gate_n01 + gate_p01)/2 - $first0 - 40e-12
let sample_01 = instant - period_s*floor(instant/period_s) + 40e-12
meas tran gate_n02 when v(xdm0.c4n)=$&half fall=6
meas tran gate_p02 when v(xdm0.c4p)=$&half rise=6
let instant = (gate_n02 + gate_p02)/2 - $first0 - 40e-12
let sample_02 = instant - period_s*floor(instant/period_s) + 40e-12
meas tran gate_n03 when v(xdm0.c4n)=$&half rise=6
meas tran gate_p03 when v(xdm0.c4p)=$&half fall=6
let instant = (gate_n03 + gate_p03)/2 - $first0 - 40e-12
let sample_03 = instant - period_s*floor(instant/period_s) + 40e-12
let earliest_0 = min(sample_00, min(sample_01, min(sample_02, sample_03)))
let latest_0 = max(sample_00, max(sample_01, max(sample_02, sample_03)))

meas tran gate_n10 when v(xdm1.c4n)=$&half fall=5
meas tran gate_p10 when v(xdm1.c4p)=$&half rise=5
let instant = (gate_n10 + gate_p10)/2 - $first1 - 40e-12
let sample_10 = instant - period_s*floor(instant/period_s) + 40e-12
meas tran gate_n11 when v(xdm1.c4n)=$&half rise=5
meas tran gate_p11 when v(xdm1.c4p)=$&half fall=5
let instant = (gate_n11 + gate_p11)/2 - $first1 - 40e-12
let sample_11 = instant - period_s*floor(instant/period_s) + 40e-12
meas tran gate_n12 when v(xdm1.c4n)=$&half fall=6
meas tran gate_p12 when v(xdm1.c4p)=$&half rise=6
let instant = (gate_n12 + gate_p12)/2 - $first1 - 40e-12
let sample_12 = instant - period_s*floor(instant/period_s) + 40e-12
meas tran gate_n13 when v(xdm1.c4n)=$&half rise=6
meas tran gate_p13 when v(xdm1.c4p)=$&half fall=6
let instant = (gate_n13 + gate_p13)/2 - $first1 - 40e-12
let sample_13 = instant - period_s*floor(instant/period_s) + 40e-12
let earliest_1 = min(sample_10, min(sample_11, min(sample_12, sample_13)))
let latest_1 = max(sample_10, max(sample_11, max(sample_12, sample_13)))

let setup_margin_clk0_ps = 1e12*(earliest_0 - 50e-12)
let setup_margin_clk180_ps = 1e12*(earliest_1 - 50e-12)
let hold_margin_clk0_ps = 1e12*(period_s + 15e-12 - latest_0)
let hold_margin_clk180_ps = 1e12*(period_s + 15e-12 - latest_1)
let setup_margin_min_ps = min(setup_margin_clk0_ps, setup_margin_clk180_ps)
let hold_margin_min_ps = min(hold_margin_clk0_ps, hold_margin_clk180_ps)

* ---------------------------------------------------------------------------
* Launch of q against the logic's capture edges
* ---------------------------------------------------------------------------
* Word 4 is the complement of word 3, so every q moves after the fourth
* falling edge of clk2g. A wrong bit can hold a q still, so this is measured
* only when every bit is right.

if errors eq 0
  meas tran launch_edge when v(clk2g)=$&half fall=4
  meas tran capture_before when v(clk2g)=$&half rise=4
  meas tran capture_after when v(clk2g)=$&half rise=5
  meas tran launch_00 when v(q0_0)=$&half cross=1 td=$&launch_edge
  meas tran launch_01 when v(q1_0)=$&half cross=1 td=$&launch_edge
  meas tran launch_02 when v(q2_0)=$&half cross=1 td=$&launch_edge
  meas tran launch_03 when v(q3_0)=$&half cross=1 td=$&launch_edge
  meas tran launch_10 when v(q0_1)=$&half cross=1 td=$&launch_edge
  meas tran launch_11 when v(q1_1)=$&half cross=1 td=$&launch_edge
  meas tran launch_12 when v(q2_1)=$&half cross=1 td=$&launch_edge
  meas tran launch_13 when v(q3_1)=$&half cross=1 td=$&launch_edge
  let launch_first = min(launch_00, min(launch_01, min(launch_02, min(launch_03, min(launch_10, min(launch_11, min(launch_12, launch_13)))))))
  let launch_last = max(launch_00, max(launch_01, max(launch_02, max(launch_03, max(launch_10, max(launch_11, max(launch_12, launch_13)))))))
  let q_launch_max_ps = 1e12*(launch_last - launch_edge)
  let q_setup_min_ps = 1e12*(capture_after - launch_last)
  let q_hold_min_ps = 1e12*(launch_first - capture_before)
  echo "q_launch_max_ps = $&q_launch_max_ps"
  echo "q_setup_min_ps = $&q_setup_min_ps"
  echo "q_hold_min_ps = $&q_hold_min_ps"
end

* ---------------------------------------------------------------------------
* Divider edges
* ---------------------------------------------------------------------------
* Each delay runs from the driving clock's edge to the output's next edge.

meas tran divider_in when v(clk0b)=$&half fall=8
meas tran divider_4g when v(clk4g0)=$&half cross=1 td=$&divider_in
meas tran divider_4g180 when v(clk4g180)=$&half cross=1 td=$&divider_4g
meas tran divider_2g_in when v(clk4g0)=$&half rise=4
meas tran divider_2g when v(clk2g)=$&half cross=1 td=$&divider_2g_in
meas tran divider_1g_in when v(clk2g)=$&half rise=2
meas tran divider_1g when v(clk1g)=$&half cross=1 td=$&divider_1g_in
meas tran clk1g_first when v(clk1g)=$&half rise=2
meas tran clk1g_second when v(clk1g)=$&half rise=3
let clk4g_delay_ps = 1e12*(divider_4g - divider_in)
let clk4g180_offset_ps = 1e12*(divider_4g180 - divider_4g)
let clk2g_delay_ps = 1e12*(divider_2g - divider_2g_in)
let clk1g_delay_ps = 1e12*(divider_1g - divider_1g_in)
let clk1g_period_ps = 1e12*(clk1g_second - clk1g_first)

* ---------------------------------------------------------------------------
* Retiming of clk4g180
* ---------------------------------------------------------------------------
* Setup of the flip-flop on clk180b, from the inverted clk4g0 at its input to
* the closing of its master.

meas tran retime_data when v(xdiv.r_d)=$&half cross=10
meas tran retime_cn when v(xdiv.r_cn)=$&half rise=1 td=$&retime_data
meas tran retime_cp when v(xdiv.r_cp)=$&half fall=1 td=$&retime_data
let retime_setup_ps = 1e12*((retime_cn + retime_cp)/2 - retime_data)

* ---------------------------------------------------------------------------
* Power and figures
* ---------------------------------------------------------------------------

meas tran divider_current avg i(Vddc) from=1000p to=2950p
meas tran demux_current avg i(Vddm) from=1000p to=2950p
let divider_power_mw = -1e3*divider_current*vsupply
let demux_power_mw = -0.5e3*demux_current*vsupply
let divider_six_demux_power_mw = divider_power_mw + 6*demux_power_mw

echo "order_errors = $&errors"
echo "bits_checked = $&bits"
echo "setup_margin_clk0_ps = $&setup_margin_clk0_ps"
echo "setup_margin_clk180_ps = $&setup_margin_clk180_ps"
echo "hold_margin_clk0_ps = $&hold_margin_clk0_ps"
echo "hold_margin_clk180_ps = $&hold_margin_clk180_ps"
echo "setup_margin_min_ps = $&setup_margin_min_ps"
echo "hold_margin_min_ps = $&hold_margin_min_ps"
echo "clk4g_delay_ps = $&clk4g_delay_ps"
echo "clk4g180_offset_ps = $&clk4g180_offset_ps"
echo "clk2g_delay_ps = $&clk2g_delay_ps"
echo "clk1g_delay_ps = $&clk1g_delay_ps"
echo "clk1g_period_ps = $&clk1g_period_ps"
echo "retime_setup_ps = $&retime_setup_ps"
echo "divider_power_mw = $&divider_power_mw"
echo "demux_power_mw = $&demux_power_mw"
echo "divider_six_demux_power_mw = $&divider_six_demux_power_mw"
.endc

.end
