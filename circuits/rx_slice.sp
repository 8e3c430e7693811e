* ---------------------------------------------------------------------------
* rx_slice.sp    receiver slice, block wiring only
* ---------------------------------------------------------------------------

.subckt rx_slice pad_p pad_n clk0 clk180 ibias cal rst_n
+ trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24
+ trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30 trim_b29 trim_b28 trim_b27
+ trim_b26 trim_b25 trim_b24 trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18
+ trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12 trim_b11 trim_b10 trim_b9
+ trim_b8 trim_b7 trim_b6 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ thr47 thr46 thr45 thr44 thr43 thr42 thr41 thr40 thr39 thr38 thr37 thr36
+ thr35 thr34 thr33 thr32 thr31 thr30 thr29 thr28 thr27 thr26 thr25 thr24
+ thr23 thr22 thr21 thr20 thr19 thr18 thr17 thr16 thr15 thr14 thr13 thr12
+ thr11 thr10 thr9 thr8 thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+ thr_b47 thr_b46 thr_b45 thr_b44 thr_b43 thr_b42 thr_b41 thr_b40 thr_b39 thr_b38 thr_b37 thr_b36
+ thr_b35 thr_b34 thr_b33 thr_b32 thr_b31 thr_b30 thr_b29 thr_b28 thr_b27 thr_b26 thr_b25 thr_b24
+ thr_b23 thr_b22 thr_b21 thr_b20 thr_b19 thr_b18 thr_b17 thr_b16 thr_b15 thr_b14 thr_b13 thr_b12
+ thr_b11 thr_b10 thr_b9 thr_b8 thr_b7 thr_b6 thr_b5 thr_b4 thr_b3 thr_b2 thr_b1 thr_b0
+ d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ clk2g clk1g
+ boost2 boost1 boost0 rc_rst rc_swap rc_flip
+ vdd_term vdd_ctle vdd_gain vdd_slicer vdd_dac vdd_clk vdd_div vdd_demux vss

* Each block group has its own supply pin, so that a bench can meter its
* current. Every pin is tied to the one VDD outside the slice.

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

Xterm   pad_p pad_n vdd_term                                 rx_term
Xctle   pad_p pad_n ctle_p ctle_n ibias boost2 boost1 boost0 vdd_ctle vss  ctle
Xgain   ctle_p ctle_n cal slice_p slice_n cm vdd_gain vss    gain_stage

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------

Xclock  clk0 clk180 clk0b clk180b vdd_clk vss          clock_buffer
Xdiv    clk0b clk180b rst_n clk2g0 clk2g90 clk2g180 clk2g270
+       clk2g45 clk2g135 clk2g225 clk2g315 clk2g clk1g vdd_div vss  divider

* ---------------------------------------------------------------------------
* Slicers on clk0: lower, middle, upper
* ---------------------------------------------------------------------------

Xdac0   thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+       thr_b7 thr_b6 thr_b5 thr_b4 thr_b3 thr_b2 thr_b1 thr_b0
+       trim5 trim4 trim3 trim2 trim1 trim0
+       trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+       ref0_p ref0_n vdd_dac vss  slicer_dac
Xsl0    slice_p slice_n ref0_p ref0_n clk0b q0 qb0 vdd_slicer vss     slicer
Xdmx0   q0 clk2g0 clk2g90 clk2g180 clk2g270 clk2g0 clk2g180 d3 d2 d1 d0 vdd_demux vss  demux

Xdac1   thr15 thr14 thr13 thr12 thr11 thr10 thr9 thr8
+       thr_b15 thr_b14 thr_b13 thr_b12 thr_b11 thr_b10 thr_b9 thr_b8
+       trim11 trim10 trim9 trim8 trim7 trim6
+       trim_b11 trim_b10 trim_b9 trim_b8 trim_b7 trim_b6
+       ref1_p ref1_n vdd_dac vss  slicer_dac
Xsl1    slice_p slice_n ref1_p ref1_n clk0b q1 qb1 vdd_slicer vss     slicer
Xdmx1   q1 clk2g0 clk2g90 clk2g180 clk2g270 clk2g0 clk2g180 d7 d6 d5 d4 vdd_demux vss  demux

Xdac2   thr23 thr22 thr21 thr20 thr19 thr18 thr17 thr16
+       thr_b23 thr_b22 thr_b21 thr_b20 thr_b19 thr_b18 thr_b17 thr_b16
+       trim17 trim16 trim15 trim14 trim13 trim12
+       trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12
+       ref2_p ref2_n vdd_dac vss  slicer_dac
Xsl2    slice_p slice_n ref2_p ref2_n clk0b q2 qb2 vdd_slicer vss     slicer
Xdmx2   q2 clk2g0 clk2g90 clk2g180 clk2g270 clk2g0 clk2g180 d11 d10 d9 d8 vdd_demux vss  demux

* ---------------------------------------------------------------------------
* Slicers on clk180: lower, middle, upper
* ---------------------------------------------------------------------------

Xdac3   thr31 thr30 thr29 thr28 thr27 thr26 thr25 thr24
+       thr_b31 thr_b30 thr_b29 thr_b28 thr_b27 thr_b26 thr_b25 thr_b24
+       trim23 trim22 trim21 trim20 trim19 trim18
+       trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18
+       ref3_p ref3_n vdd_dac vss  slicer_dac
Xsl3    slice_p slice_n ref3_p ref3_n clk180b q3 qb3 vdd_slicer vss   slicer
Xdmx3   q3 clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g180 d15 d14 d13 d12 vdd_demux vss  demux

Xdac4   thr39 thr38 thr37 thr36 thr35 thr34 thr33 thr32
+       thr_b39 thr_b38 thr_b37 thr_b36 thr_b35 thr_b34 thr_b33 thr_b32
+       trim29 trim28 trim27 trim26 trim25 trim24
+       trim_b29 trim_b28 trim_b27 trim_b26 trim_b25 trim_b24
+       ref4_p ref4_n vdd_dac vss  slicer_dac
Xsl4    slice_p slice_n ref4_p ref4_n clk180b q4 qb4 vdd_slicer vss   slicer
Xdmx4   q4 clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g180 d19 d18 d17 d16 vdd_demux vss  demux

Xdac5   thr47 thr46 thr45 thr44 thr43 thr42 thr41 thr40
+       thr_b47 thr_b46 thr_b45 thr_b44 thr_b43 thr_b42 thr_b41 thr_b40
+       trim35 trim34 trim33 trim32 trim31 trim30
+       trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30
+       ref5_p ref5_n vdd_dac vss  slicer_dac
Xsl5    slice_p slice_n ref5_p ref5_n clk180b q5 qb5 vdd_slicer vss   slicer
Xdmx5   q5 clk2g45 clk2g135 clk2g225 clk2g315 clk2g0 clk2g180 d23 d22 d21 d20 vdd_demux vss  demux

* ---------------------------------------------------------------------------
* Boost calibration
* ---------------------------------------------------------------------------
* The replica sits on the CTLE's supply pin, whose RS it stands for. It is
* the last instance, so the mismatch draws of every other instance keep
* their order.

Xrccal  rc_rst rc_swap rc_flip vdd_ctle vss  rc_cal

.ends rx_slice
