* ---------------------------------------------------------------------------
* ctle.sp    behavioural CTLE stand-in, one zero and two poles
* ---------------------------------------------------------------------------

.subckt ctle inp inn outp outn ibias vdd vss

* Input sense and bias sink
Ein    sense  0  inp inn  1
Rbias  ibias  vss  1k

* Shelving zero at 2.4 GHz, pole at 8.5 GHz
Rz     sense  shelf  1.8k
Cz     sense  shelf  37f
Rp     shelf  0      0.71k

* Second pole near 25 GHz
Bbuf   buf    0  V = V(shelf)
Rpole  buf    filt   1k
Cpole  filt   0      6.4f

* Outputs around 0.5 V, 0.7 V/V at DC
Bop    outp   0  V = 0.5 + 0.5 * 2.47 * V(filt)
Bon    outn   0  V = 0.5 - 0.5 * 2.47 * V(filt)
.ends ctle
