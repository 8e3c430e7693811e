* cells of the mismatch annotation tests
.subckt slicer inp inn refp refn clk q qb vdd vss
Ninp     xp      inp     src     vss  nmos_slvt l=20n nfin=4   $ input pair
Ninn     xn      inn     src     vss  nmos_slvt l=20n nfin=4
Ntail    src     clk     vss     vss  nmos_slvt l=20n nfin=8
Nload    xp      clk     vdd     vdd
+ pmos_slvt l=20n nfin=2   $ continued
Cw_xp    xp      vss  {cwire}
.ends slicer

.subckt slicer_dac thr0 trim0
+ cm refp refn vdd vss
Nthrb0p  thrb0   thr0    vdd  vdd  pmos_slvt l=20n nfin=1    $ static, so minimum size
Nthrb0n  thrb0   thr0    vss  vss  nmos_slvt l=20n nfin=1
Rleg     thrb0   refp    {119.35k*rscale}
.ends slicer_dac

.subckt clock_buffer clk0 clk0b vdd vss
Np01     c0n     clk0    vdd  vdd  pmos_slvt l=20n nfin=6
Nn01     c0n     clk0    vss  vss  nmos_slvt l=20n nfin=4
.ends clock_buffer
