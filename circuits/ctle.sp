* ---------------------------------------------------------------------------
* ctle.sp    source-degenerated CTLE with split tails
* ---------------------------------------------------------------------------

.subckt ctle inp inn outp outn ibias vdd vss

* Input pair
Nin_p   outn  inp    src_p  vss  nmos_slvt l=20n nfin=240   $ VGS splits the headroom between pair and tails
Nin_n   outp  inn    src_n  vss  nmos_slvt l=20n nfin=240   $ matched to Nin_p

* Loads
Rl_p    vdd   outp   {150*rscale}                           $ 0.97 mA drops 0.17 V at ss_hot, output common mode 0.50 V
Rl_n    vdd   outn   {150*rscale}

* Degeneration
Rs      src_p src_n  {295*rscale}                           $ sets the DC gain near -3 dB
Cs      src_p src_n  {240f*cscale}                          $ zero near 2.2 GHz, keeps the undershoot 2 to 3 UI out small

* Low-frequency shelf
* Above about 150 MHz this branch shunts Rs and lifts the gain by about 7%.
* This trims the slow tail that the channel's skin loss leaves below the
* zero's reach, and the undershoot 2 UI out.
Rsh_p   src_p shelf_p {1.1k*rscale}                         $ with Rsh_n 7.5 Rs, a 7% lift
Rsh_n   shelf_n src_n {1.1k*rscale}                         $ matched to Rsh_p
Csh     shelf_p shelf_n {400f*cscale}                       $ 1 ns with the shelf resistors, corner near 150 MHz

* Bias mirror and split tails
Nbias   ibias ibias  vss    vss  nmos_slvt l=20n nfin=20    $ diode for the 100 uA reference
Ntail_p src_p ibias  vss    vss  nmos_slvt l=20n nfin=200   $ 10:1 mirror, 1 mA a side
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
