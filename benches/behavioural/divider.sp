* ---------------------------------------------------------------------------
* divider.sp    behavioural clock divider stand-in
* ---------------------------------------------------------------------------

.subckt divider clk0b clk180b rst_n clk4g0 clk4g180 clk2g clk1g vdd vss
Aadc  [clk0b clk180b rst_n]  [c0 c180 rn]  bhv_adc
Ainv0 c0   c0n   bhv_inv
Ainv1 c180 c180n bhv_inv
Ainv2 rn   rst   bhv_inv

* Toggles on the falling edges, which puts the demultiplexers' samples
* in the middle of each slicer's output window
Af4   f4n  c0n   NULL rst f4 f4n      bhv_dff
Af4r  f4   c180n NULL rst f4r f4rn    bhv_dff
Af2   f2n  f4r   NULL rst f2 f2n      bhv_dff
Af1   f1n  f2    NULL rst f1 f1n      bhv_dff
Adac  [f4 f4r f1]  [clk4g0 clk4g180 clk1g]  bhv_dac

* clk2g is delayed by an RC so that both groups have shifted before the
* demultiplexers launch their words
Adac2 [f2]  [clk2g_early]  bhv_dac
Rdly  clk2g_early  clk2g  1k
Cdly  clk2g  0  40f
.ends divider
