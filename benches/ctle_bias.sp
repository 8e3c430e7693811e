* ---------------------------------------------------------------------------
* ctle_bias.sp    constant-gm bias generator for the CTLE
* ---------------------------------------------------------------------------

.subckt ctle_bias ibias vdd vss

* Beta multiplier
Npdiode   pgate  pgate  vdd  vdd  pmos_slvt  l=20n nfin=8
Npmirror  ngate  pgate  vdd  vdd  pmos_slvt  l=20n nfin=8
Nref      ngate  ngate  vss  vss  nmos_slvt  l=20n nfin=8
Ndeg      pgate  ngate  deg  vss  nmos_slvt  l=20n nfin=32
Rdeg      deg    vss    {2k*rscale}

* Output
Npout     ibias  pgate  vdd  vdd  pmos_slvt  l=20n nfin=18    $ 99 uA at ss_hot

* Start-up
* The inverter's trip point sits below the running ngate, so Nkick pulls
* pgate down only while the loop is off.
Npsense   kick   ngate  vdd  vdd  pmos_rvt   l=20n nfin=1
Nsense    kick   ngate  vss  vss  nmos_slvt  l=20n nfin=4
Nkick     pgate  kick   vss  vss  nmos_rvt   l=20n nfin=1

.ends ctle_bias
