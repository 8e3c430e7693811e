* ---------------------------------------------------------------------------
* ctle.sp    source-degenerated CTLE with split tails
* ---------------------------------------------------------------------------

.subckt ctle inp inn outp outn ibias boost2 boost1 boost0 vdd vss

* Input pair
Nin_p   outn  inp    src_p  vss  nmos_lvt  l=20n nfin=300   $ VGS splits the headroom between pair and tails
Nin_n   outp  inn    src_n  vss  nmos_lvt  l=20n nfin=300   $ matched to Nin_p

* Loads
Rl_p    vdd   outp   {143*rscale}                           $ DC gain within -3 +-1 dB at the crossings
Rl_n    vdd   outn   {143*rscale}                           $ matched to Rl_p

* Degeneration
Rs      src_p src_n  {320*rscale}                           $ sets the DC gain near -3 dB

* Zero capacitor bank
* Ideal capacitors with cscale, so that RS times CS follows the die's passives
* and the RC calibration's code brings it back. Codes 0 to 7 give 355 to
* 740 fF times cscale a side. Each switch returns its section to vss, where
* its drain and source sit at 0 V, so the code's full swing is its VGS and no
* DC crosses it when open.
Cz_p    src_p vss    {355f*cscale}                          $ with code 1, RS CS of 170 ps at slow passives
Cz_n    src_n vss    {355f*cscale}                          $ matched to Cz_p
Cb0_p   src_p sw0_p  {55f*cscale}                           $ one code step, 8 to 13% of CS where used
Cb0_n   src_n sw0_n  {55f*cscale}                           $ matched to Cb0_p
Cb1_p   src_p sw1_p  {110f*cscale}                          $ two steps
Cb1_n   src_n sw1_n  {110f*cscale}                          $ matched to Cb1_p
Cb2_p   src_p sw2_p  {220f*cscale}                          $ four steps
Cb2_n   src_n sw2_n  {220f*cscale}                          $ matched to Cb2_p

* Bank switches
* An open switch leaves 0.011 fF a fin in series with its section, 13 fF a
* side with all three open, which the calibration table takes in.
Nb0_p   sw0_p boost0 vss    vss  nmos_slvt l=20n nfin=180   $ 37 ohm with 61 fF at ss_hot, 2.2 ps
Nb0_n   sw0_n boost0 vss    vss  nmos_slvt l=20n nfin=180   $ matched to Nb0_p
Nb1_p   sw1_p boost1 vss    vss  nmos_slvt l=20n nfin=360   $ twice Nb0 for twice the section
Nb1_n   sw1_n boost1 vss    vss  nmos_slvt l=20n nfin=360   $ matched to Nb1_p
Nb2_p   sw2_p boost2 vss    vss  nmos_slvt l=20n nfin=720   $ four times Nb0
Nb2_n   sw2_n boost2 vss    vss  nmos_slvt l=20n nfin=720   $ matched to Nb2_p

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
Cw_s0p  sw0_p vss    {cwire}
Cw_s0n  sw0_n vss    {cwire}
Cw_s1p  sw1_p vss    {cwire}
Cw_s1n  sw1_n vss    {cwire}
Cw_s2p  sw2_p vss    {cwire}
Cw_s2n  sw2_n vss    {cwire}
Cw_c2   boost2 vss   {cwire}
Cw_c1   boost1 vss   {cwire}
Cw_c0   boost0 vss   {cwire}

.ends ctle
