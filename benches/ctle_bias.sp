* ---------------------------------------------------------------------------
* ctle_bias.sp    beta-multiplier bias generator for the CTLE
* ---------------------------------------------------------------------------

.subckt ctle_bias ibias vdd vss

* Beta multiplier
* Nref is an lvt device against the slvt Ndeg, so Rdeg carries the two
* flavours' threshold difference besides their overdrive difference. That
* part hardly moves with temperature and lifts the current at the cold
* corners, where the CTLE's pair needs it for its linear range.
Npdiode   pgate  pgate  vdd  vdd  pmos_slvt  l=20n nfin=8
Npmirror  ngate  pgate  vdd  vdd  pmos_slvt  l=20n nfin=8
Nref      ngate  ngate  vss  vss  nmos_lvt   l=20n nfin=8
Ndeg      pgate  ngate  deg  vss  nmos_slvt  l=20n nfin=32
Rdeg      deg    vss    {4k*rscale}

* Output
Npout     ibias  pgate  vdd  vdd  pmos_slvt  l=20n nfin=22    $ 73 uA at ss_cold, 94 uA at ss_hot

* Start-up
* The inverter's trip point sits below the running ngate, so Nkick pulls
* pgate down only while the loop is off.
Npsense   kick   ngate  vdd  vdd  pmos_rvt   l=20n nfin=1
Nsense    kick   ngate  vss  vss  nmos_slvt  l=20n nfin=4
Nkick     pgate  kick   vss  vss  nmos_rvt   l=20n nfin=1

.ends ctle_bias
