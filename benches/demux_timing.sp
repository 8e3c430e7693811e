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
Xdiv     clk0b clk180b rst_n clk2g0 clk2g90 clk2g180 clk2g270
+        clk2g45 clk2g135 clk2g225 clk2g315 clk2g clk1g vddc 0  divider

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
* Demuxes
* ---------------------------------------------------------------------------
* All six demuxes are simulated, so that every phase carries its own load.
* The first of each group is checked, and the other two take the same data.

Xdm0     d0 clk2g0  clk2g90  clk2g180 clk2g270 clk2g0 clk2g180  q3_0 q2_0 q1_0 q0_0 vddm 0  demux
Xdm0b    d0 clk2g0  clk2g90  clk2g180 clk2g270 clk2g0 clk2g180  q3_2 q2_2 q1_2 q0_2 vddm 0  demux
Xdm0c    d0 clk2g0  clk2g90  clk2g180 clk2g270 clk2g0 clk2g180  q3_3 q2_3 q1_3 q0_3 vddm 0  demux
Xdm1     d1 clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g180  q3_1 q2_1 q1_1 q0_1 vddm 0  demux
Xdm1b    d1 clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g180  q3_4 q2_4 q1_4 q0_4 vddm 0  demux
Xdm1c    d1 clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g180  q3_5 q2_5 q1_5 q0_5 vddm 0  demux

Cq0_0   q0_0  0  0.5f
Cq1_0   q1_0  0  0.5f
Cq2_0   q2_0  0  0.5f
Cq3_0   q3_0  0  0.5f
Cq0_1   q0_1  0  0.5f
Cq1_1   q1_1  0  0.5f
Cq2_1   q2_1  0  0.5f
Cq3_1   q3_1  0  0.5f
Cq0_2   q0_2  0  0.5f
Cq1_2   q1_2  0  0.5f
Cq2_2   q2_2  0  0.5f
Cq3_2   q3_2  0  0.5f
Cq0_3   q0_3  0  0.5f
Cq1_3   q1_3  0  0.5f
Cq2_3   q2_3  0  0.5f
Cq3_3   q3_3  0  0.5f
Cq0_4   q0_4  0  0.5f
Cq1_4   q1_4  0  0.5f
Cq2_4   q2_4  0  0.5f
Cq3_4   q3_4  0  0.5f
Cq0_5   q0_5  0  0.5f
Cq1_5   q1_5  0  0.5f
Cq2_5   q2_5  0  0.5f
Cq3_5   q3_5  0  0.5f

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
* Sampling instants
* ---------------------------------------------------------------------------
* A capture's master closes midway between its clock's rise and its
* partner's fall through half the supply. Each
* instant is taken against the slicer clock edge before it, and the raw
* setup margin counts from the latest settling (50 ps after that edge), the
* raw hold margin to the earliest change (15 ps after the next edge).

set phases = ( clk2g0 clk2g90 clk2g180 clk2g270 clk2g45 clk2g135 clk2g225 clk2g315 )
set partners = ( clk2g180 clk2g270 clk2g0 clk2g90 clk2g225 clk2g315 clk2g45 clk2g135 )
let missing = 0
let earliest_0 = 1
let earliest_1 = 1
let latest_0 = 0
let latest_1 = 0
let slot = 1
while slot le 8
  set phase = $phases[$&slot]
  set partner = $partners[$&slot]
  let group = (slot gt 4)
  let edge_rise = 0
  meas tran edge_rise when v($phase)=$&half rise=2 td=1000p
  let partner_window = edge_rise - 30e-12
  let edge_fall = 0
  meas tran edge_fall when v($partner)=$&half fall=1 td=$&partner_window
  let missing = missing + (edge_rise eq 0) + (edge_fall eq 0)
  let first = $first0*(group eq 0) + $first1*(group eq 1)
  let instant = (edge_rise + edge_fall)/2 - first - 40e-12
  let sample = instant - period_s*floor(instant/period_s) + 40e-12
  let earliest_0 = min(earliest_0, sample + group)
  let latest_0 = max(latest_0, sample - group)
  let earliest_1 = min(earliest_1, sample + 1 - group)
  let latest_1 = max(latest_1, sample - 1 + group)
  let slot = slot + 1
end
let setup_margin_clk0_ps = 1e12*(earliest_0 - 50e-12)
let setup_margin_clk180_ps = 1e12*(earliest_1 - 50e-12)
let hold_margin_clk0_ps = 1e12*(period_s + 15e-12 - latest_0)
let hold_margin_clk180_ps = 1e12*(period_s + 15e-12 - latest_1)
let setup_margin_min_ps = min(setup_margin_clk0_ps, setup_margin_clk180_ps)
let hold_margin_min_ps = min(hold_margin_clk0_ps, hold_margin_clk180_ps)

* ---------------------------------------------------------------------------
* Launch of q against the logic's capture edges
* ---------------------------------------------------------------------------
* Word 4 is the complement of word 3, so every q moves after the falling
* edge of clk2g between their captures. A wrong bit can hold a q still, so this is measured
* only when every bit is right.

if errors eq 0
  meas tran capture_before when v(clk2g)=$&half rise=4
  meas tran capture_after when v(clk2g)=$&half rise=5
  meas tran launch_edge when v(clk2g)=$&half fall=1 td=$&capture_before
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
* Retiming inside the demuxes
* ---------------------------------------------------------------------------
* Symbol 0 of the clk0 group is captured on the edge that retimes it, so the
* delay from that edge to the retiming stage's input is its hold margin.
* Symbol 3 of the clk180 group is captured last, 62.5 ps before that edge.

meas tran retime_change when v(xdm0.a0d)=$&half cross=1 td=1000p
let retime_window = retime_change - 60e-12
meas tran retime_edge when v(clk2g0)=$&half rise=1 td=$&retime_window
meas tran retime_last when v(xdm1.a3)=$&half cross=1 td=1000p
meas tran retime_next when v(clk2g0)=$&half rise=1 td=$&retime_last
let retime_hold_ps = 1e12*(retime_change - retime_edge)
let retime_setup_ps = 1e12*(retime_next - retime_last)

* ---------------------------------------------------------------------------
* Dynamic nodes
* ---------------------------------------------------------------------------
* The storage node behind the input gate of every stage floats while its
* clock is high, and the one behind the output gate while it is low. Each is read 2 ps before its clock or the clock's partner
* ends the float, whichever is first, in three cycles, and the figure is the
* worst distance from the nearer rail.

set masters = ( xdm0.c0m xdm0.c1m xdm0.c2m xdm0.c3m xdm0.r0m xdm0.r1m xdm0.r2m xdm0.r3m
+               xdm1.c0m xdm1.c1m xdm1.c2m xdm1.c3m xdm1.r0m xdm1.r1m xdm1.r2m xdm1.r3m )
set slaves  = ( xdm0.c0s xdm0.c1s xdm0.c2s xdm0.c3s xdm0.r0s xdm0.r1s xdm0.r2s xdm0.r3s
+               xdm1.c0s xdm1.c1s xdm1.c2s xdm1.c3s xdm1.r0s xdm1.r1s xdm1.r2s xdm1.r3s )
set clocks  = ( clk2g0 clk2g90 clk2g180 clk2g270 clk2g0 clk2g0 clk2g0 clk2g0
+               clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g0 clk2g0 clk2g0 )
set partners = ( clk2g180 clk2g270 clk2g0 clk2g90 clk2g180 clk2g180 clk2g180 clk2g180
+                clk2g225 clk2g315 clk2g45 clk2g135 clk2g180 clk2g180 clk2g180 clk2g180 )
let dynamic_loss = 0
let dynamic_reads = 0
let slot = 1
while slot le 16
  set master = $masters[$&slot]
  set slave = $slaves[$&slot]
  set clock = $clocks[$&slot]
  set partner = $partners[$&slot]
  let cycle = 1
  while cycle le 3
    let float_end = 0
    meas tran float_end when v($clock)=$&half fall=$&cycle td=1000p
    let partner_window = float_end - 30e-12
    let partner_end = 0
    meas tran partner_end when v($partner)=$&half rise=1 td=$&partner_window
    let read_at = min(float_end, partner_end) - 2e-12
    let level = -1
    meas tran level find v($master) at=$&read_at
    let dynamic_loss = max(dynamic_loss, min(level, vsupply - level))
    let dynamic_reads = dynamic_reads + (float_end gt 0)*(partner_end gt 0)*(level gt -0.5)
    let float_end = 0
    meas tran float_end when v($clock)=$&half rise=$&cycle td=1000p
    let partner_window = float_end - 30e-12
    let partner_end = 0
    meas tran partner_end when v($partner)=$&half fall=1 td=$&partner_window
    let read_at = min(float_end, partner_end) - 2e-12
    let level = -1
    meas tran level find v($slave) at=$&read_at
    let dynamic_loss = max(dynamic_loss, min(level, vsupply - level))
    let dynamic_reads = dynamic_reads + (float_end gt 0)*(partner_end gt 0)*(level gt -0.5)
    let cycle = cycle + 1
  end
  let slot = slot + 1
end
let dynamic_loss_max_mv = 1e3*dynamic_loss

* ---------------------------------------------------------------------------
* Divider edges
* ---------------------------------------------------------------------------
* Each delay runs from the driving clock's edge to the output's edge.

meas tran phase0 when v(clk2g0)=$&half rise=2 td=1000p
let phase_window = phase0 - 100e-12
meas tran divider_in when v(clk0b)=$&half fall=1 td=$&phase_window
meas tran phase45 when v(clk2g45)=$&half rise=1 td=$&phase0
meas tran logic_fall when v(clk2g)=$&half fall=1 td=$&phase_window
meas tran divider_1g_in when v(clk2g)=$&half rise=2 td=1000p
meas tran divider_1g when v(clk1g)=$&half cross=1 td=$&divider_1g_in
meas tran clk1g_first when v(clk1g)=$&half rise=2
meas tran clk1g_second when v(clk1g)=$&half rise=3
let clk2g0_delay_ps = 1e12*(phase0 - divider_in)
let clk2g45_offset_ps = 1e12*(phase45 - phase0)
let clk2g_skew_ps = 1e12*(logic_fall - phase0)
let clk1g_delay_ps = 1e12*(divider_1g - divider_1g_in)
let clk1g_period_ps = 1e12*(clk1g_second - clk1g_first)

* ---------------------------------------------------------------------------
* Retiming of the clk180 group's phases
* ---------------------------------------------------------------------------
* Setup of the flip-flops on clk180b, from the inverted clk2g180 at the
* first one's input to the closing of its master.

meas tran phase_data when v(xdiv.r_d)=$&half cross=1 td=1000p
meas tran phase_cn when v(xdiv.r_cn)=$&half rise=1 td=$&phase_data
meas tran phase_cp when v(xdiv.r_cp)=$&half fall=1 td=$&phase_data
let phase_setup_ps = 1e12*((phase_cn + phase_cp)/2 - phase_data)

* ---------------------------------------------------------------------------
* Power and figures
* ---------------------------------------------------------------------------

meas tran divider_current avg i(Vddc) from=1000p to=2950p
meas tran demux_current avg i(Vddm) from=1000p to=2950p
let divider_power_mw = -1e3*divider_current*vsupply
let demux_power_mw = -1e3*demux_current*vsupply/6
let divider_six_demux_power_mw = divider_power_mw + 6*demux_power_mw

echo "order_errors = $&errors"
echo "bits_checked = $&bits"
if missing eq 0
  echo "setup_margin_clk0_ps = $&setup_margin_clk0_ps"
  echo "setup_margin_clk180_ps = $&setup_margin_clk180_ps"
  echo "hold_margin_clk0_ps = $&hold_margin_clk0_ps"
  echo "hold_margin_clk180_ps = $&hold_margin_clk180_ps"
  echo "setup_margin_min_ps = $&setup_margin_min_ps"
  echo "hold_margin_min_ps = $&hold_margin_min_ps"
end
echo "retime_hold_ps = $&retime_hold_ps"
echo "retime_setup_ps = $&retime_setup_ps"
if dynamic_reads eq 96
  echo "dynamic_loss_max_mv = $&dynamic_loss_max_mv"
end
echo "clk2g0_delay_ps = $&clk2g0_delay_ps"
echo "clk2g45_offset_ps = $&clk2g45_offset_ps"
echo "clk2g_skew_ps = $&clk2g_skew_ps"
echo "clk1g_delay_ps = $&clk1g_delay_ps"
echo "clk1g_period_ps = $&clk1g_period_ps"
echo "phase_setup_ps = $&phase_setup_ps"
echo "divider_power_mw = $&divider_power_mw"
echo "demux_power_mw = $&demux_power_mw"
echo "divider_six_demux_power_mw = $&divider_six_demux_power_mw"
.endc

.end
