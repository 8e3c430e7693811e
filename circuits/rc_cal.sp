* ---------------------------------------------------------------------------
* rc_cal.sp    replica RC and comparator for the boost calibration
* ---------------------------------------------------------------------------

.subckt rc_cal rst flip vdd vss

* Replica RC
* The replica charges from vdd and the comparator flips at half of vdd, so
* the flip comes ln 2 times R C after the release at any supply. At tt that
* is 99.8 ns, 100 counts of clk1g.
Rrep    vdd   rep    {80k*rscale}                           $ kind and scale of the CTLE's RS
Crep    rep   vss    {1.8p*cscale}                          $ ideal, as the CTLE's bank
Nrst    rep   rst    vss    vss  nmos_rvt  l=20n nfin=40    $ Ron 0.3% of Rrep, 5 nA off at ss_hot

* Reference at half the supply
Rref_t  vdd   ref    {200k*rscale}
Rref_b  ref   vss    {200k*rscale}                          $ equal to Rref_t, so the ratio holds at every corner

* Comparator bias
Npb     pb    pb     vdd    vdd  pmos_lvt  l=20n nfin=4     $ 3.7 uA through Rb at ss_hot, 5.1 uA at ff_cold
Rb      pb    vss    {100k*rscale}

* First stage
Npt     tail  pb     vdd    vdd  pmos_lvt  l=20n nfin=8     $ twice the bias, one share a side
Nprep   mir   rep    tail   vdd  pmos_lvt  l=20n nfin=8     $ PMOS pair, since both inputs sit near mid-rail
Npref   one   ref    tail   vdd  pmos_lvt  l=20n nfin=8     $ matched to Nprep
Nmd     mir   mir    vss    vss  nmos_lvt  l=20n nfin=4
Nmo     one   mir    vss    vss  nmos_lvt  l=20n nfin=4     $ matched to Nmd

* Second stage and output
* Nn2 is sized as the mirror diode and Np2 carries one share of the tail, so
* the second stage balances where the first does and adds no offset.
Nn2     two   one    vss    vss  nmos_lvt  l=20n nfin=4     $ as Nmd
Np2     two   pb     vdd    vdd  pmos_lvt  l=20n nfin=4     $ one share of the tail
Nno     flip  two    vss    vss  nmos_lvt  l=20n nfin=2
Npo     flip  two    vdd    vdd  pmos_lvt  l=20n nfin=2

* Wire loads
Cw_rep  rep   vss    {cwire}
Cw_ref  ref   vss    {cwire}
Cw_pb   pb    vss    {cwire}
Cw_tl   tail  vss    {cwire}
Cw_mir  mir   vss    {cwire}
Cw_one  one   vss    {cwire}
Cw_two  two   vss    {cwire}
Cw_flip flip  vss    {cwire}

.ends rc_cal
