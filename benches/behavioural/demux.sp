* ---------------------------------------------------------------------------
* demux.sp    behavioural 1:4 demultiplexer stand-in
* ---------------------------------------------------------------------------

.subckt demux d clk4g clk2g q3 q2 q1 q0 vdd vss
Aadc  [d clk4g clk2g]  [dd c4 c2]  bhv_adc
Ainv4 c4  c4n  bhv_inv
Ainv2 c2  c2n  bhv_inv

* Shift register on both edges of clk4g
Xs0  dd  c4 c4n  s0  bhv_detff
Xs1  s0  c4 c4n  s1  bhv_detff
Xs2  s1  c4 c4n  s2  bhv_detff
Xs3  s2  c4 c4n  s3  bhv_detff

* Launch on the falling edge of clk2g, oldest first
Aq0  s3  c2n NULL NULL o0 o0n  bhv_dff
Aq1  s2  c2n NULL NULL o1 o1n  bhv_dff
Aq2  s1  c2n NULL NULL o2 o2n  bhv_dff
Aq3  s0  c2n NULL NULL o3 o3n  bhv_dff
Adac [o3 o2 o1 o0]  [q3 q2 q1 q0]  bhv_dac
.ends demux

.subckt bhv_detff d clk clkn q
Ar   d clk  NULL NULL qr qrn  bhv_dff
Af   d clkn NULL NULL qf qfn  bhv_dff
Aar  [clk qr]   sr  bhv_and
Aaf  [clkn qf]  sf  bhv_and
Aor  [sr sf]    q   bhv_or
.ends bhv_detff
