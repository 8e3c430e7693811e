* ---------------------------------------------------------------------------
* slicer_dac.sp    threshold and trim DAC for one slicer
* ---------------------------------------------------------------------------

.subckt slicer_dac thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0
+ thr_b7 thr_b6 thr_b5 thr_b4 thr_b3 thr_b2 thr_b1 thr_b0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ refp refn vdd vss

* ---------------------------------------------------------------------------
* Threshold ladders
* ---------------------------------------------------------------------------
* The refp ladder takes the code as offset binary and ends in 2R to vss. The
* refn ladder takes its complement and ends in 2R to vdd, which cancels the
* half-LSB offset of the complement, so code 0 gives exactly zero.

* Leg drivers, refp side
Nlegp0p    legp0    thr_b0  vdd  vdd  pmos_slvt l=20n nfin=15   $ Ron matched to the NMOS
Nlegp0n    legp0    thr_b0  vss  vss  nmos_slvt l=20n nfin=12   $ Ron near 0.4% of the 2R leg
Nlegp1p    legp1    thr_b1  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegp1n    legp1    thr_b1  vss  vss  nmos_slvt l=20n nfin=12
Nlegp2p    legp2    thr_b2  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegp2n    legp2    thr_b2  vss  vss  nmos_slvt l=20n nfin=12
Nlegp3p    legp3    thr_b3  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegp3n    legp3    thr_b3  vss  vss  nmos_slvt l=20n nfin=12
Nlegp4p    legp4    thr_b4  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegp4n    legp4    thr_b4  vss  vss  nmos_slvt l=20n nfin=12
Nlegp5p    legp5    thr_b5  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegp5n    legp5    thr_b5  vss  vss  nmos_slvt l=20n nfin=12
Nlegp6p    legp6    thr_b6  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegp6n    legp6    thr_b6  vss  vss  nmos_slvt l=20n nfin=12
Nlegp7p    legp7    thr7    vdd  vdd  pmos_slvt l=20n nfin=15    $ sign bit inverted for offset binary
Nlegp7n    legp7    thr7    vss  vss  nmos_slvt l=20n nfin=12
Ntermp     termp    vdd     vss  vss  nmos_slvt l=20n nfin=12   $ gives the end leg the same Ron

* Leg drivers, refn side
Nlegn0p    legn0    thr0    vdd  vdd  pmos_slvt l=20n nfin=15    $ matched to the refp side
Nlegn0n    legn0    thr0    vss  vss  nmos_slvt l=20n nfin=12
Nlegn1p    legn1    thr1    vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn1n    legn1    thr1    vss  vss  nmos_slvt l=20n nfin=12
Nlegn2p    legn2    thr2    vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn2n    legn2    thr2    vss  vss  nmos_slvt l=20n nfin=12
Nlegn3p    legn3    thr3    vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn3n    legn3    thr3    vss  vss  nmos_slvt l=20n nfin=12
Nlegn4p    legn4    thr4    vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn4n    legn4    thr4    vss  vss  nmos_slvt l=20n nfin=12
Nlegn5p    legn5    thr5    vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn5n    legn5    thr5    vss  vss  nmos_slvt l=20n nfin=12
Nlegn6p    legn6    thr6    vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn6n    legn6    thr6    vss  vss  nmos_slvt l=20n nfin=12
Nlegn7p    legn7    thr_b7  vdd  vdd  pmos_slvt l=20n nfin=15
Nlegn7n    legn7    thr_b7  vss  vss  nmos_slvt l=20n nfin=12
Ntermn     termn    vss     vdd  vdd  pmos_slvt l=20n nfin=15   $ gives the end leg the same Ron

* R-2R, refp side
Rtermp     termp    tapp0   {99.57k*rscale}                  $ 2R less the driver's Ron
Rlegp0     legp0    tapp0   {99.57k*rscale}
Rlegp1     legp1    tapp1   {99.57k*rscale}
Rlegp2     legp2    tapp2   {99.57k*rscale}
Rlegp3     legp3    tapp3   {99.57k*rscale}
Rlegp4     legp4    tapp4   {99.57k*rscale}
Rlegp5     legp5    tapp5   {99.57k*rscale}
Rlegp6     legp6    tapp6   {99.57k*rscale}
Rlegp7     legp7    refp    {99.57k*rscale}
Rrungp0    tapp0    tapp1   {50k*rscale}
Rrungp1    tapp1    tapp2   {50k*rscale}
Rrungp2    tapp2    tapp3   {50k*rscale}
Rrungp3    tapp3    tapp4   {50k*rscale}
Rrungp4    tapp4    tapp5   {50k*rscale}
Rrungp5    tapp5    tapp6   {50k*rscale}
Rrungp6    tapp6    refp    {50k*rscale}

* R-2R, refn side
Rtermn     termn    tapn0   {99.57k*rscale}
Rlegn0     legn0    tapn0   {99.57k*rscale}
Rlegn1     legn1    tapn1   {99.57k*rscale}
Rlegn2     legn2    tapn2   {99.57k*rscale}
Rlegn3     legn3    tapn3   {99.57k*rscale}
Rlegn4     legn4    tapn4   {99.57k*rscale}
Rlegn5     legn5    tapn5   {99.57k*rscale}
Rlegn6     legn6    tapn6   {99.57k*rscale}
Rlegn7     legn7    refn    {99.57k*rscale}
Rrungn0    tapn0    tapn1   {50k*rscale}
Rrungn1    tapn1    tapn2   {50k*rscale}
Rrungn2    tapn2    tapn3   {50k*rscale}
Rrungn3    tapn3    tapn4   {50k*rscale}
Rrungn4    tapn4    tapn5   {50k*rscale}
Rrungn5    tapn5    tapn6   {50k*rscale}
Rrungn6    tapn6    refn    {50k*rscale}

* ---------------------------------------------------------------------------
* Trim ladders
* ---------------------------------------------------------------------------
* Same scheme as the threshold, with 6.3 times the impedance for a 3 mV LSB.

* Leg drivers
Ntlegp0p   tlegp0   trim_b0 vdd  vdd  pmos_slvt l=20n nfin=1    $ Ron near 1% of the 2R leg
Ntlegp0n   tlegp0   trim_b0 vss  vss  nmos_slvt l=20n nfin=1
Ntlegp1p   tlegp1   trim_b1 vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegp1n   tlegp1   trim_b1 vss  vss  nmos_slvt l=20n nfin=1
Ntlegp2p   tlegp2   trim_b2 vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegp2n   tlegp2   trim_b2 vss  vss  nmos_slvt l=20n nfin=1
Ntlegp3p   tlegp3   trim_b3 vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegp3n   tlegp3   trim_b3 vss  vss  nmos_slvt l=20n nfin=1
Ntlegp4p   tlegp4   trim_b4 vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegp4n   tlegp4   trim_b4 vss  vss  nmos_slvt l=20n nfin=1
Ntlegp5p   tlegp5   trim5   vdd  vdd  pmos_slvt l=20n nfin=1    $ sign bit inverted for offset binary
Ntlegp5n   tlegp5   trim5   vss  vss  nmos_slvt l=20n nfin=1
Nttermp    ttermp   vdd     vss  vss  nmos_slvt l=20n nfin=1    $ gives the end leg the same Ron
Ntlegn0p   tlegn0   trim0   vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegn0n   tlegn0   trim0   vss  vss  nmos_slvt l=20n nfin=1
Ntlegn1p   tlegn1   trim1   vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegn1n   tlegn1   trim1   vss  vss  nmos_slvt l=20n nfin=1
Ntlegn2p   tlegn2   trim2   vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegn2n   tlegn2   trim2   vss  vss  nmos_slvt l=20n nfin=1
Ntlegn3p   tlegn3   trim3   vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegn3n   tlegn3   trim3   vss  vss  nmos_slvt l=20n nfin=1
Ntlegn4p   tlegn4   trim4   vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegn4n   tlegn4   trim4   vss  vss  nmos_slvt l=20n nfin=1
Ntlegn5p   tlegn5   trim_b5 vdd  vdd  pmos_slvt l=20n nfin=1
Ntlegn5n   tlegn5   trim_b5 vss  vss  nmos_slvt l=20n nfin=1
Nttermn    ttermn   vss     vdd  vdd  pmos_slvt l=20n nfin=1    $ gives the end leg the same Ron

* R-2R, refp side
Rttermp    ttermp   ttapp0  {622.8k*rscale}                  $ 2R less the driver's Ron
Rtlegp0    tlegp0   ttapp0  {622.8k*rscale}
Rtlegp1    tlegp1   ttapp1  {622.8k*rscale}
Rtlegp2    tlegp2   ttapp2  {622.8k*rscale}
Rtlegp3    tlegp3   ttapp3  {622.8k*rscale}
Rtlegp4    tlegp4   ttapp4  {622.8k*rscale}
Rtlegp5    tlegp5   refp    {622.8k*rscale}
Rtrungp0   ttapp0   ttapp1  {314.4k*rscale}
Rtrungp1   ttapp1   ttapp2  {314.4k*rscale}
Rtrungp2   ttapp2   ttapp3  {314.4k*rscale}
Rtrungp3   ttapp3   ttapp4  {314.4k*rscale}
Rtrungp4   ttapp4   refp    {314.4k*rscale}

* R-2R, refn side
Rttermn    ttermn   ttapn0  {622.8k*rscale}
Rtlegn0    tlegn0   ttapn0  {622.8k*rscale}
Rtlegn1    tlegn1   ttapn1  {622.8k*rscale}
Rtlegn2    tlegn2   ttapn2  {622.8k*rscale}
Rtlegn3    tlegn3   ttapn3  {622.8k*rscale}
Rtlegn4    tlegn4   ttapn4  {622.8k*rscale}
Rtlegn5    tlegn5   refn    {622.8k*rscale}
Rtrungn0   ttapn0   ttapn1  {314.4k*rscale}
Rtrungn1   ttapn1   ttapn2  {314.4k*rscale}
Rtrungn2   ttapn2   ttapn3  {314.4k*rscale}
Rtrungn3   ttapn3   ttapn4  {314.4k*rscale}
Rtrungn4   ttapn4   refn    {314.4k*rscale}

* ---------------------------------------------------------------------------
* Common mode
* ---------------------------------------------------------------------------
* The ladder pairs hold the output common mode at vdd/2 whatever the code,
* so the DAC takes no cm input. Without mismatch the gain stage's cm lies
* within 10 mV of vdd/2 at every corner (-9.5 mV at ff_cold). Over mismatch
* seeds it spreads with about 4 mV sigma (-8.6 to +15.2 mV at ss_hot over 200
* seeds), and an end code doubles the difference at the slicer input. A loop
* that forced the common mode onto cm added its own input pair's offset, up
* to 28 mV, and its resistors took 14% of the threshold range.

* ---------------------------------------------------------------------------
* Output decoupling
* ---------------------------------------------------------------------------

Cdecp      refp     vss     {65f*cscale}                     $ absorbs the slicer kickback
Cdecn      refn     vss     {65f*cscale}
Cdiff      refp     refn    {8f*cscale}                      $ sized with Cdecp for 30 ns settling

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

* code inputs in both polarities come from the logic, outside the slice
Cw_thr0    thr0     vss     {cwire}
Cw_thr1    thr1     vss     {cwire}
Cw_thr2    thr2     vss     {cwire}
Cw_thr3    thr3     vss     {cwire}
Cw_thr4    thr4     vss     {cwire}
Cw_thr5    thr5     vss     {cwire}
Cw_thr6    thr6     vss     {cwire}
Cw_thr7    thr7     vss     {cwire}
Cw_trim0   trim0    vss     {cwire}
Cw_trim1   trim1    vss     {cwire}
Cw_trim2   trim2    vss     {cwire}
Cw_trim3   trim3    vss     {cwire}
Cw_trim4   trim4    vss     {cwire}
Cw_trim5   trim5    vss     {cwire}
Cw_thr_b0  thr_b0   vss     {cwire}
Cw_thr_b1  thr_b1   vss     {cwire}
Cw_thr_b2  thr_b2   vss     {cwire}
Cw_thr_b3  thr_b3   vss     {cwire}
Cw_thr_b4  thr_b4   vss     {cwire}
Cw_thr_b5  thr_b5   vss     {cwire}
Cw_thr_b6  thr_b6   vss     {cwire}
Cw_thr_b7  thr_b7   vss     {cwire}
Cw_trim_b0 trim_b0  vss     {cwire}
Cw_trim_b1 trim_b1  vss     {cwire}
Cw_trim_b2 trim_b2  vss     {cwire}
Cw_trim_b3 trim_b3  vss     {cwire}
Cw_trim_b4 trim_b4  vss     {cwire}
Cw_trim_b5 trim_b5  vss     {cwire}
Cw_legp0   legp0    vss     {cwire}
Cw_legp1   legp1    vss     {cwire}
Cw_legp2   legp2    vss     {cwire}
Cw_legp3   legp3    vss     {cwire}
Cw_legp4   legp4    vss     {cwire}
Cw_legp5   legp5    vss     {cwire}
Cw_legp6   legp6    vss     {cwire}
Cw_legp7   legp7    vss     {cwire}
Cw_legn0   legn0    vss     {cwire}
Cw_legn1   legn1    vss     {cwire}
Cw_legn2   legn2    vss     {cwire}
Cw_legn3   legn3    vss     {cwire}
Cw_legn4   legn4    vss     {cwire}
Cw_legn5   legn5    vss     {cwire}
Cw_legn6   legn6    vss     {cwire}
Cw_legn7   legn7    vss     {cwire}
Cw_termp   termp    vss     {cwire}
Cw_termn   termn    vss     {cwire}
Cw_ttermp  ttermp   vss     {cwire}
Cw_ttermn  ttermn   vss     {cwire}
Cw_tapp0   tapp0    vss     {cwire}
Cw_tapp1   tapp1    vss     {cwire}
Cw_tapp2   tapp2    vss     {cwire}
Cw_tapp3   tapp3    vss     {cwire}
Cw_tapp4   tapp4    vss     {cwire}
Cw_tapp5   tapp5    vss     {cwire}
Cw_tapp6   tapp6    vss     {cwire}
Cw_tapn0   tapn0    vss     {cwire}
Cw_tapn1   tapn1    vss     {cwire}
Cw_tapn2   tapn2    vss     {cwire}
Cw_tapn3   tapn3    vss     {cwire}
Cw_tapn4   tapn4    vss     {cwire}
Cw_tapn5   tapn5    vss     {cwire}
Cw_tapn6   tapn6    vss     {cwire}
Cw_tlegp0  tlegp0   vss     {cwire}
Cw_tlegp1  tlegp1   vss     {cwire}
Cw_tlegp2  tlegp2   vss     {cwire}
Cw_tlegp3  tlegp3   vss     {cwire}
Cw_tlegp4  tlegp4   vss     {cwire}
Cw_tlegp5  tlegp5   vss     {cwire}
Cw_tlegn0  tlegn0   vss     {cwire}
Cw_tlegn1  tlegn1   vss     {cwire}
Cw_tlegn2  tlegn2   vss     {cwire}
Cw_tlegn3  tlegn3   vss     {cwire}
Cw_tlegn4  tlegn4   vss     {cwire}
Cw_tlegn5  tlegn5   vss     {cwire}
Cw_ttapp0  ttapp0   vss     {cwire}
Cw_ttapp1  ttapp1   vss     {cwire}
Cw_ttapp2  ttapp2   vss     {cwire}
Cw_ttapp3  ttapp3   vss     {cwire}
Cw_ttapp4  ttapp4   vss     {cwire}
Cw_ttapn0  ttapn0   vss     {cwire}
Cw_ttapn1  ttapn1   vss     {cwire}
Cw_ttapn2  ttapn2   vss     {cwire}
Cw_ttapn3  ttapn3   vss     {cwire}
Cw_ttapn4  ttapn4   vss     {cwire}
Cw_refp    refp     vss     {cwire}
Cw_refn    refn     vss     {cwire}

.ends slicer_dac
