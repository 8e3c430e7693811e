* ---------------------------------------------------------------------------
* gain_stage.sp    self-biased complementary gain stage
* ---------------------------------------------------------------------------

.subckt gain_stage inp inn cal outp outn cm vdd vss

* ---------------------------------------------------------------------------
* Coupling and feedback
* ---------------------------------------------------------------------------
* The gain is the ratio of Cinp to Cfbp, so cscale cancels out of it. Each
* gate is biased from its own half's output rather than from cm, so the
* stage's offset is not multiplied by its open-loop gain at DC.

Cinp     inp     gatep   {28f*cscale}      $ sets the gain with Cfbp
Cinn     inn     gaten   {28f*cscale}      $ matched to Cinp
Cfbp     gatep   stagen  {10f*cscale}      $ closes the gain loop
Cfbn     gaten   stagep  {10f*cscale}      $ matched to Cfbp
Rfbp     gatep   stagen  {20meg*rscale}    $ trip-point bias, corner below 1 MHz
Rfbn     gaten   stagep  {20meg*rscale}    $ matched to Rfbp

* ---------------------------------------------------------------------------
* Complementary pairs and self-biased tails
* ---------------------------------------------------------------------------

Nnp      stagen  gatep   tailn   vss   nmos_lvt   l=20n nfin=144   $ lvt for the gain the loop needs
Nnn      stagep  gaten   tailn   vss   nmos_lvt   l=20n nfin=144   $ matched to Nnp
Npp      stagen  gatep   tailp   vdd   pmos_lvt   l=20n nfin=192   $ trip point near mid-rail
Npn      stagep  gaten   tailp   vdd   pmos_lvt   l=20n nfin=192   $ matched to Npp
Ntailn   tailn   cm      vss     vss   nmos_slvt  l=20n nfin=384   $ linear region, VDS of 15 to 30 mV
Ntailp   tailp   cm      vdd     vdd   pmos_slvt  l=20n nfin=512   $ linear region, matched to Ntailn

* Common-mode sense
Rcmp     stagep  cm      {20k*rscale}      $ well above the output resistance
Rcmn     stagen  cm      {20k*rscale}      $ matched to Rcmp

* ---------------------------------------------------------------------------
* Calibration short
* ---------------------------------------------------------------------------
* With cal high the series switches cut the slicer inputs from the stage
* and both are tied to cm, so each slicer sees only its own offset and no
* data. The stage runs on as in operation, since shorting its gates took
* each half's bias away and let the stage amplify its own mismatch. The
* series switches are sized for the slicers' kickback, which a larger
* resistance leaves on the sampled levels, not for bandwidth.

Ncalbn   calb    cal     vss     vss   nmos_slvt  l=20n nfin=2     $ cal is static for microseconds
Ncalbp   calb    cal     vdd     vdd   pmos_slvt  l=20n nfin=3     $ 3:2 over N for equal edges
Nserpn   stagep  calb    outp    vss   nmos_slvt  l=20n nfin=48    $ about 100 ohm a side with Nserpp at tt
Nserpp   stagep  cal     outp    vdd   pmos_slvt  l=20n nfin=64    $ 4:3 over N, conducts over the whole swing
Nsernn   stagen  calb    outn    vss   nmos_slvt  l=20n nfin=48    $ matched to Nserpn
Nsernp   stagen  cal     outn    vdd   pmos_slvt  l=20n nfin=64    $ matched to Nserpp
Nshortn  outp    cal     outn    vss   nmos_slvt  l=20n nfin=4     $ the slicer gates draw no current
Nshortp  outp    calb    outn    vdd   pmos_slvt  l=20n nfin=4     $ paired with Nshortn
Ncmpn    outp    cal     cm      vss   nmos_slvt  l=20n nfin=4     $ holds the slicers' common mode
Ncmpp    outp    calb    cm      vdd   pmos_slvt  l=20n nfin=4     $ paired with Ncmpn
Ncmnn    outn    cal     cm      vss   nmos_slvt  l=20n nfin=4     $ matched to Ncmpn
Ncmnp    outn    calb    cm      vdd   pmos_slvt  l=20n nfin=4     $ matched to Ncmpp

* Wire loads
Cw_gatep gatep   vss     {cwire}
Cw_gaten gaten   vss     {cwire}
Cw_tailn tailn   vss     {cwire}
Cw_tailp tailp   vss     {cwire}
Cw_sp    stagep  vss     {cwire}
Cw_sn    stagen  vss     {cwire}
Cw_outp  outp    vss     {cwire}
Cw_outn  outn    vss     {cwire}
Cw_cm    cm      vss     {cwire}
Cw_calb  calb    vss     {cwire}
Cw_cal   cal     vss     {cwire}

.ends gain_stage
