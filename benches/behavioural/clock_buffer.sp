* ---------------------------------------------------------------------------
* clock_buffer.sp    behavioural clock buffer stand-in
* ---------------------------------------------------------------------------

.subckt clock_buffer clk0 clk180 clk0b clk180b vdd vss
B0    c0    0  V = V(clk0)
R0    c0    clk0b    1k
C0    clk0b 0        4f
B180  c180  0  V = V(clk180)
R180  c180  clk180b  1k
C180  clk180b 0      4f
.ends clock_buffer
