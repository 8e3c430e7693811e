clock_buffer insertion delay, skew and edges with its real loads

* ---------------------------------------------------------------------------
* clock_buffer.sp    clock buffer delay, skew and edges
* ---------------------------------------------------------------------------

.param period  = 125p
.param edge    = 16.7p
.param start   = 20p
.csparam vsupply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and clock sources
* ---------------------------------------------------------------------------
* The buffer has its own supply so that its current is read alone.

Vdd      vdd     0  {vdd}
Vddb     vddb    0  {vdd}
Vrst     rst_n   0  pwl(0 0 300p 0 310p {vdd})

Vclk0    src0    0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vclk180  src180  0  pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
Rclk0    src0    clk0    50
Rclk180  src180  clk180  50

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------
* Three slicer clock inputs per phase stand in as 2 fF each until the slicer
* cell exists. The real divider takes both buffered phases, and capacitors
* stand in for the demuxes and the logic on its outputs: 0.06 fF for each
* clocked gate fin, four fins a demux on every phase, and eight more in each
* of the six demuxes on clk2g0 and clk2g180.

Xbuf     clk0 clk180 clk0b clk180b vddb 0  clock_buffer
Xdiv     clk0b clk180b rst_n clk2g0 clk2g90 clk2g180 clk2g270
+        clk2g45 clk2g135 clk2g225 clk2g315 clk2g clk1g vdd 0  divider

Cslice0  clk0b    0  {3*2f}
Cslice1  clk180b  0  {3*2f}
Cload0   clk2g0   0  {(3*4+6*8)*0.06f}
Cload90  clk2g90  0  {3*4*0.06f}
Cload180 clk2g180 0  {(3*4+6*8)*0.06f}
Cload270 clk2g270 0  {3*4*0.06f}
Cload45  clk2g45  0  {3*4*0.06f}
Cload135 clk2g135 0  {3*4*0.06f}
Cload225 clk2g225 0  {3*4*0.06f}
Cload315 clk2g315 0  {3*4*0.06f}
Cload2   clk2g    0  2f
Cload1   clk1g    0  2f

.tran 0.5p 1500p 0 0.5p

.control
run
let half = vsupply/2
let lo   = 0.2*vsupply
let hi   = 0.8*vsupply

* Insertion delay, rising and falling, both phases
meas tran ins0r   trig v(clk0)   val=$&half rise=8 targ v(clk0b)   val=$&half rise=8
meas tran ins0f   trig v(clk0)   val=$&half fall=8 targ v(clk0b)   val=$&half fall=8
meas tran ins1r   trig v(clk180) val=$&half rise=8 targ v(clk180b) val=$&half rise=8
meas tran ins1f   trig v(clk180) val=$&half fall=8 targ v(clk180b) val=$&half fall=8

* Output edges, 20 to 80 percent
meas tran rise0   trig v(clk0b)   val=$&lo rise=8 targ v(clk0b)   val=$&hi rise=8
meas tran fall0   trig v(clk0b)   val=$&hi fall=8 targ v(clk0b)   val=$&lo fall=8
meas tran rise1   trig v(clk180b) val=$&lo rise=8 targ v(clk180b) val=$&hi rise=8
meas tran fall1   trig v(clk180b) val=$&hi fall=8 targ v(clk180b) val=$&lo fall=8

* Buffer supply current over eight periods
meas tran ibuf    avg i(Vddb) from=500p to=1500p

let clk_insertion_ps      = 1e12*max(ins0r, ins1r)
let clk_insertion_fall_ps = 1e12*max(ins0f, ins1f)
let clk_skew_ps           = 1e12*abs(ins1r - ins0r)
let clk_skew_fall_ps      = 1e12*abs(ins1f - ins0f)
let clk0b_rise_ps         = 1e12*rise0
let clk0b_fall_ps         = 1e12*fall0
let clk180b_rise_ps       = 1e12*rise1
let clk180b_fall_ps       = 1e12*fall1
let clk_buffer_power_mw   = -1e3*ibuf*vsupply
echo "clk_insertion_ps = $&clk_insertion_ps"
echo "clk_insertion_fall_ps = $&clk_insertion_fall_ps"
echo "clk_skew_ps = $&clk_skew_ps"
echo "clk_skew_fall_ps = $&clk_skew_fall_ps"
echo "clk0b_rise_ps = $&clk0b_rise_ps"
echo "clk0b_fall_ps = $&clk0b_fall_ps"
echo "clk180b_rise_ps = $&clk180b_rise_ps"
echo "clk180b_fall_ps = $&clk180b_fall_ps"
echo "clk_buffer_power_mw = $&clk_buffer_power_mw"
.endc

.end
