* ---------------------------------------------------------------------------
* wire_load.sp    estimated wire load on every local net
* ---------------------------------------------------------------------------

* Each net carries one cwire, placed in the block that drives it. A net
* driven from outside the slice (clocks, codes, cal, rst_n) carries it in the
* block that receives it, and the pads in the termination.
.param cwire=0.15f
