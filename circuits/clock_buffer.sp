* ---------------------------------------------------------------------------
* clock_buffer.sp    inverter chains for the two slicer clock phases
* ---------------------------------------------------------------------------

.subckt clock_buffer clk0 clk180 clk0b clk180b vdd vss

* ---------------------------------------------------------------------------
* Phase 0
* ---------------------------------------------------------------------------

Np01    c0n      clk0     vdd   vdd   pmos_slvt  l=20n  nfin=12    $ sharp c0n edge, for skew under mismatch
Nn01    c0n      clk0     vss   vss   nmos_slvt  l=20n  nfin=8     $ still a light load on the 50 ohm source
Np02    clk0b    c0n      vdd   vdd   pmos_slvt  l=20n  nfin=24    $ drives three slicers and the divider
Nn02    clk0b    c0n      vss   vss   nmos_slvt  l=20n  nfin=18    $ 4:3 with P for equal edges

* ---------------------------------------------------------------------------
* Phase 180
* ---------------------------------------------------------------------------

Np11    c180n    clk180   vdd   vdd   pmos_slvt  l=20n  nfin=12    $ matched to Np01
Nn11    c180n    clk180   vss   vss   nmos_slvt  l=20n  nfin=8     $ matched to Nn01
Np12    clk180b  c180n    vdd   vdd   pmos_slvt  l=20n  nfin=24    $ matched to Np02
Nn12    clk180b  c180n    vss   vss   nmos_slvt  l=20n  nfin=18    $ matched to Nn02

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

* the bench or the clock tree drives clk0 and clk180, so their wires are here
Cw_clk0     clk0     vss  {cwire}
Cw_clk180   clk180   vss  {cwire}
Cw_c0n      c0n      vss  {cwire}
Cw_clk0b    clk0b    vss  {cwire}
Cw_c180n    c180n    vss  {cwire}
Cw_clk180b  clk180b  vss  {cwire}

.ends clock_buffer
