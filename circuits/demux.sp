* ---------------------------------------------------------------------------
* demux.sp    1:4 demultiplexer of one slicer output on 2 GHz phases
* ---------------------------------------------------------------------------

.subckt demux d c0 c1 c2 c3 cr crb q3 q2 q1 q0 vdd vss

* Every stage is a dynamic flip-flop of two transmission gates and two
* inverters that takes its input on the rising edge of its clock, with the
* opposite phase as the clock's complement. The captures take d on four
* phases 125 ps apart, and the retiming stages bring all four onto cr, the
* rising edge of clk2g0, at which clk2g falls.

* ---------------------------------------------------------------------------
* Captures
* ---------------------------------------------------------------------------
* All devices have one fin, the least load on the slicer and the phases.

* Symbol 0, on c0
Nc0_tmn   d     c2   c0m   vss  nmos_slvt  l=20n  nfin=1    $ input gate, open while the clock is low
Nc0_tmp   d     c0   c0m   vdd  pmos_slvt  l=20n  nfin=1
Nc0_imp   c0mb  c0m  vdd   vdd  pmos_slvt  l=20n  nfin=1    $ storage inverter
Nc0_imn   c0mb  c0m  vss   vss  nmos_slvt  l=20n  nfin=1
Nc0_tsn   c0mb  c0   c0s   vss  nmos_slvt  l=20n  nfin=1    $ output gate, open while the clock is high
Nc0_tsp   c0mb  c2   c0s   vdd  pmos_slvt  l=20n  nfin=1
Nc0_isp   a0    c0s  vdd   vdd  pmos_slvt  l=20n  nfin=1    $ drives a retiming stage or the logic
Nc0_isn   a0    c0s  vss   vss  nmos_slvt  l=20n  nfin=1

* Symbol 1, on c1
Nc1_tmn   d     c3   c1m   vss  nmos_slvt  l=20n  nfin=1
Nc1_tmp   d     c1   c1m   vdd  pmos_slvt  l=20n  nfin=1
Nc1_imp   c1mb  c1m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nc1_imn   c1mb  c1m  vss   vss  nmos_slvt  l=20n  nfin=1
Nc1_tsn   c1mb  c1   c1s   vss  nmos_slvt  l=20n  nfin=1
Nc1_tsp   c1mb  c3   c1s   vdd  pmos_slvt  l=20n  nfin=1
Nc1_isp   a1    c1s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nc1_isn   a1    c1s  vss   vss  nmos_slvt  l=20n  nfin=1

* Symbol 2, on c2
Nc2_tmn   d     c0   c2m   vss  nmos_slvt  l=20n  nfin=1
Nc2_tmp   d     c2   c2m   vdd  pmos_slvt  l=20n  nfin=1
Nc2_imp   c2mb  c2m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nc2_imn   c2mb  c2m  vss   vss  nmos_slvt  l=20n  nfin=1
Nc2_tsn   c2mb  c2   c2s   vss  nmos_slvt  l=20n  nfin=1
Nc2_tsp   c2mb  c0   c2s   vdd  pmos_slvt  l=20n  nfin=1
Nc2_isp   a2    c2s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nc2_isn   a2    c2s  vss   vss  nmos_slvt  l=20n  nfin=1

* Symbol 3, on c3
Nc3_tmn   d     c1   c3m   vss  nmos_slvt  l=20n  nfin=1
Nc3_tmp   d     c3   c3m   vdd  pmos_slvt  l=20n  nfin=1
Nc3_imp   c3mb  c3m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nc3_imn   c3mb  c3m  vss   vss  nmos_slvt  l=20n  nfin=1
Nc3_tsn   c3mb  c3   c3s   vss  nmos_slvt  l=20n  nfin=1
Nc3_tsp   c3mb  c1   c3s   vdd  pmos_slvt  l=20n  nfin=1
Nc3_isp   a3    c3s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nc3_isn   a3    c3s  vss   vss  nmos_slvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Retiming onto clk2g0
* ---------------------------------------------------------------------------
* Symbol 0 of the clk0 group is captured on the edge that retimes it, so two
* inverters lengthen its path into the retiming stage.

Nd0_ap    a0b   a0   vdd   vdd  pmos_slvt  l=20n  nfin=1    $ smallest, for delay
Nd0_an    a0b   a0   vss   vss  nmos_slvt  l=20n  nfin=1
Nd0_bp    a0d   a0b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nd0_bn    a0d   a0b  vss   vss  nmos_slvt  l=20n  nfin=1

* q0
Nr0_tmn   a0d   crb  r0m   vss  nmos_slvt  l=20n  nfin=1
Nr0_tmp   a0d   cr   r0m   vdd  pmos_slvt  l=20n  nfin=1
Nr0_imp   r0mb  r0m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr0_imn   r0mb  r0m  vss   vss  nmos_slvt  l=20n  nfin=1
Nr0_tsn   r0mb  cr   r0s   vss  nmos_slvt  l=20n  nfin=1
Nr0_tsp   r0mb  crb  r0s   vdd  pmos_slvt  l=20n  nfin=1
Nr0_isp   q0    r0s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr0_isn   q0    r0s  vss   vss  nmos_slvt  l=20n  nfin=1

* q1
Nr1_tmn   a1    crb  r1m   vss  nmos_slvt  l=20n  nfin=1
Nr1_tmp   a1    cr   r1m   vdd  pmos_slvt  l=20n  nfin=1
Nr1_imp   r1mb  r1m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr1_imn   r1mb  r1m  vss   vss  nmos_slvt  l=20n  nfin=1
Nr1_tsn   r1mb  cr   r1s   vss  nmos_slvt  l=20n  nfin=1
Nr1_tsp   r1mb  crb  r1s   vdd  pmos_slvt  l=20n  nfin=1
Nr1_isp   q1    r1s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr1_isn   q1    r1s  vss   vss  nmos_slvt  l=20n  nfin=1

* q2
Nr2_tmn   a2    crb  r2m   vss  nmos_slvt  l=20n  nfin=1
Nr2_tmp   a2    cr   r2m   vdd  pmos_slvt  l=20n  nfin=1
Nr2_imp   r2mb  r2m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr2_imn   r2mb  r2m  vss   vss  nmos_slvt  l=20n  nfin=1
Nr2_tsn   r2mb  cr   r2s   vss  nmos_slvt  l=20n  nfin=1
Nr2_tsp   r2mb  crb  r2s   vdd  pmos_slvt  l=20n  nfin=1
Nr2_isp   q2    r2s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr2_isn   q2    r2s  vss   vss  nmos_slvt  l=20n  nfin=1

* q3
Nr3_tmn   a3    crb  r3m   vss  nmos_slvt  l=20n  nfin=1
Nr3_tmp   a3    cr   r3m   vdd  pmos_slvt  l=20n  nfin=1
Nr3_imp   r3mb  r3m  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr3_imn   r3mb  r3m  vss   vss  nmos_slvt  l=20n  nfin=1
Nr3_tsn   r3mb  cr   r3s   vss  nmos_slvt  l=20n  nfin=1
Nr3_tsp   r3mb  crb  r3s   vdd  pmos_slvt  l=20n  nfin=1
Nr3_isp   q3    r3s  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nr3_isn   q3    r3s  vss   vss  nmos_slvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_c0m    c0m   vss  {cwire}
Cw_c0mb   c0mb  vss  {cwire}
Cw_c0s    c0s   vss  {cwire}
Cw_a0     a0    vss  {cwire}
Cw_c1m    c1m   vss  {cwire}
Cw_c1mb   c1mb  vss  {cwire}
Cw_c1s    c1s   vss  {cwire}
Cw_a1     a1    vss  {cwire}
Cw_c2m    c2m   vss  {cwire}
Cw_c2mb   c2mb  vss  {cwire}
Cw_c2s    c2s   vss  {cwire}
Cw_a2     a2    vss  {cwire}
Cw_c3m    c3m   vss  {cwire}
Cw_c3mb   c3mb  vss  {cwire}
Cw_c3s    c3s   vss  {cwire}
Cw_a3     a3    vss  {cwire}
Cw_a0b    a0b   vss  {cwire}
Cw_a0d    a0d   vss  {cwire}
Cw_r0m    r0m   vss  {cwire}
Cw_r0mb   r0mb  vss  {cwire}
Cw_r0s    r0s   vss  {cwire}
Cw_q0     q0    vss  {cwire}
Cw_r1m    r1m   vss  {cwire}
Cw_r1mb   r1mb  vss  {cwire}
Cw_r1s    r1s   vss  {cwire}
Cw_q1     q1    vss  {cwire}
Cw_r2m    r2m   vss  {cwire}
Cw_r2mb   r2mb  vss  {cwire}
Cw_r2s    r2s   vss  {cwire}
Cw_q2     q2    vss  {cwire}
Cw_r3m    r3m   vss  {cwire}
Cw_r3mb   r3mb  vss  {cwire}
Cw_r3s    r3s   vss  {cwire}
Cw_q3     q3    vss  {cwire}

* ---------------------------------------------------------------------------
* Power-up state
* ---------------------------------------------------------------------------
* The storage node behind every closed gate has no DC path, so the lane and
* the cold corners find no operating point. These nodes start at ground and
* take their states from the clock cycles in reset.

.ic v(c0m)=0 v(c0s)=0 v(c1m)=0 v(c1s)=0 v(c2m)=0 v(c2s)=0 v(c3m)=0 v(c3s)=0
+  v(r0m)=0 v(r0s)=0 v(r1m)=0 v(r1s)=0 v(r2m)=0 v(r2s)=0 v(r3m)=0 v(r3s)=0

.ends demux
