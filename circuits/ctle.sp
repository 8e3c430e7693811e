* ---------------------------------------------------------------------------
* ctle.sp    source-degenerated CTLE with split tails
* ---------------------------------------------------------------------------

.subckt ctle inp inn outp outn ibias vdd vss

* Input pair
Nin_p   outn  inp    src_p  vss  nmos_lvt  l=20n nfin=300   $ VGS splits the headroom between pair and tails
Nin_n   outp  inn    src_n  vss  nmos_lvt  l=20n nfin=300   $ matched to Nin_p

* Loads
Rl_p    vdd   outp   {143*rscale}                           $ DC gain within -3 +-1 dB at the crossings
Rl_n    vdd   outn   {143*rscale}                           $ matched to Rl_p

* Degeneration
Rs      src_p src_n  {320*rscale}                           $ sets the DC gain near -3 dB

* Zero capacitors
* Inverted transistors with the gate at vdd, about 580 fF a side at ss_hot and
* 860 fF at ff_cold, so the zero follows the transistor corner and not cscale.
* Each thousand fins adds about 0.3 dB of peaking near 2 GHz at ss_hot, which
* narrows the eye, and 9000 fins miss 6 dB of boost with fast passives.
Ncs_p   src_p vdd    src_p  vss  nmos_slvt l=20n nfin=11000  $ 6.45 dB boost at the ss_hot crossing
Ncs_n   src_n vdd    src_n  vss  nmos_slvt l=20n nfin=11000  $ matched to Ncs_p

* Low-frequency shelf
* Above about 150 MHz this branch shunts Rs and lifts the gain by about 7%.
* This trims the slow tail that the channel's skin loss leaves below the
* zero's reach, and the undershoot 2 UI out.
Rsh_p   src_p shelf_p {1.1k*rscale}                         $ with Rsh_n 6.9 Rs
Rsh_n   shelf_n src_n {1.1k*rscale}                         $ matched to Rsh_p
Csh     shelf_p shelf_n {400f*cscale}                       $ 1 ns with the shelf resistors, corner near 150 MHz

* Bias mirror and split tails
Nbias   ibias ibias  vss    vss  nmos_slvt l=20n nfin=20    $ diode for the bench's reference
Ntail_p src_p ibias  vss    vss  nmos_slvt l=20n nfin=200   $ 10:1 mirror, 0.89 mA a side at ss_hot
Ntail_n src_n ibias  vss    vss  nmos_slvt l=20n nfin=200   $ matched to Ntail_p

* Wire loads
Cw_op   outp  vss    {cwire}
Cw_on   outn  vss    {cwire}
Cw_sp   src_p vss    {cwire}
Cw_sn   src_n vss    {cwire}
Cw_hp   shelf_p vss  {cwire}
Cw_hn   shelf_n vss  {cwire}
Cw_b    ibias vss    {cwire}

.ends ctle
