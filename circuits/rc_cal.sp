* ---------------------------------------------------------------------------
* rc_cal.sp    replica RC and comparator for the boost calibration
* ---------------------------------------------------------------------------

.subckt rc_cal rst swap flip vdd vss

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

* Input swap
* Ten millivolts on one device of the first stage moves the flip by about 4%,
* half a code step, so the logic runs the calibration twice with the inputs
* swapped and adds the two counts, and the offset cancels. With swap high,
* flip falls at the crossing. The gates switch at full swing, so rvt devices
* pass both inputs and leak little between replica and reference.
Nswn    swap_b swap  vss    vss  nmos_lvt  l=20n nfin=2     $ smallest inverter, four gates of load
Nswp    swap_b swap  vdd    vdd  pmos_lvt  l=20n nfin=2     $ as Nswn
Nta_n   rep   swap_b ina    vss  nmos_rvt  l=20n nfin=2     $ rep to the first input unless swapped, into under 1 fF
Nta_p   rep   swap   ina    vdd  pmos_rvt  l=20n nfin=2     $ its PMOS half, for a replica near vdd
Ntb_n   ref   swap_b inb    vss  nmos_rvt  l=20n nfin=2     $ ref to the second input unless swapped
Ntb_p   ref   swap   inb    vdd  pmos_rvt  l=20n nfin=2     $ its PMOS half
Nxa_n   ref   swap   ina    vss  nmos_rvt  l=20n nfin=2     $ ref to the first input when swapped
Nxa_p   ref   swap_b ina    vdd  pmos_rvt  l=20n nfin=2     $ its PMOS half
Nxb_n   rep   swap   inb    vss  nmos_rvt  l=20n nfin=2     $ rep to the second input when swapped
Nxb_p   rep   swap_b inb    vdd  pmos_rvt  l=20n nfin=2     $ its PMOS half

* Comparator bias
Npb     pb    pb     vdd    vdd  pmos_lvt  l=20n nfin=4     $ 3.7 uA through Rb at ss_hot, 5.1 uA at ff_cold
Rb      pb    vss    {100k*rscale}

* First stage
Npt     tail  pb     vdd    vdd  pmos_lvt  l=20n nfin=8     $ twice the bias, one share a side
Nprep   mir   ina    tail   vdd  pmos_lvt  l=20n nfin=8     $ PMOS pair, since both inputs sit near mid-rail
Npref   one   inb    tail   vdd  pmos_lvt  l=20n nfin=8     $ matched to Nprep
Nmd     mir   mir    vss    vss  nmos_lvt  l=20n nfin=4     $ mirror diode at one share of the tail
Nmo     one   mir    vss    vss  nmos_lvt  l=20n nfin=4     $ matched to Nmd

* Second stage and output
* Nn2 is sized as the mirror diode and Np2 carries one share of the tail, so
* the second stage balances where the first does and adds no offset.
Nn2     two   one    vss    vss  nmos_lvt  l=20n nfin=4     $ as Nmd
Np2     two   pb     vdd    vdd  pmos_lvt  l=20n nfin=4     $ one share of the tail
Nno     flip  two    vss    vss  nmos_lvt  l=20n nfin=2     $ output inverter for a flip-flop's input
Npo     flip  two    vdd    vdd  pmos_lvt  l=20n nfin=2     $ as Nno

* Wire loads
Cw_rst  rst   vss    {cwire}
Cw_swap swap  vss    {cwire}
Cw_rep  rep   vss    {cwire}
Cw_ref  ref   vss    {cwire}
Cw_pb   pb    vss    {cwire}
Cw_tl   tail  vss    {cwire}
Cw_mir  mir   vss    {cwire}
Cw_one  one   vss    {cwire}
Cw_two  two   vss    {cwire}
Cw_flip flip  vss    {cwire}
Cw_swb  swap_b vss   {cwire}
Cw_ina  ina   vss    {cwire}
Cw_inb  inb   vss    {cwire}

.ends rc_cal
