* ---------------------------------------------------------------------------
* gain_stage.sp    behavioural gain stage stand-in
* ---------------------------------------------------------------------------

.subckt gain_stage inp inn cal outp outn cm vdd vss

* Difference, gain 1.8, pole at 15 GHz
Bdiff  diff  0  V = 1.8 * (V(inp) - V(inn)) * (V(cal) < 0.35)
Rpole  diff  filt  1k
Cpole  filt  0     10.6f

* Outputs around half the supply
Bcm    cm    0  V = V(vdd) / 2
Bop    outp  0  V = V(cm) + V(filt) / 2
Bon    outn  0  V = V(cm) - V(filt) / 2
.ends gain_stage
