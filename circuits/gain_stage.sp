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
Cfbp     gatep   stagen    {10f*cscale}      $ closes the gain loop
Cfbn     gaten   stagep    {10f*cscale}      $ matched to Cfbp
Rfbp     gatep   stagen    {20meg*rscale}    $ trip-point bias, corner below 1 MHz
Rfbn     gaten   stagep    {20meg*rscale}    $ matched to Rfbp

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
* With cal high the slicer inputs are cut from the stage and both tied to
* cm, so that each slicer sees only its own offset. The stage itself runs
* on as in operation, its gates still biased from its own outputs, because
* shorting its gates took away that bias and let the stage amplify its
* mismatch open loop.

Ncalbn   calb    cal     vss     vss   nmos_slvt  l=20n nfin=2     $ drives the switch gates
Ncalbp   calb    cal     vdd     vdd   pmos_slvt  l=20n nfin=3     $ 3:2 over N for equal edges
Nserpn   stagep  calb    outp    vss   nmos_slvt  l=20n nfin=12    $ series switch
Nserpp   stagep  cal     outp    vdd   pmos_slvt  l=20n nfin=16    $ series switch
Nsernn   stagen  calb    outn    vss   nmos_slvt  l=20n nfin=12    $ matched to Nserpn
Nsernp   stagen  cal     outn    vdd   pmos_slvt  l=20n nfin=16    $ matched to Nserpp
Nshortn  outp    cal     outn    vss   nmos_slvt  l=20n nfin=4     $ slicer inputs shorted
Nshortp  outp    calb    outn    vdd   pmos_slvt  l=20n nfin=4     $ paired with Nshortn
Ncmpn    outp    cal     cm      vss   nmos_slvt  l=20n nfin=4     $ to the stage's common mode
Ncmpp    outp    calb    cm      vdd   pmos_slvt  l=20n nfin=4     $ paired with Ncmpn
Ncmnn    outn    cal     cm      vss   nmos_slvt  l=20n nfin=4     $ matched to Ncmpn
Ncmnp    outn    calb    cm      vdd   pmos_slvt  l=20n nfin=4     $ matched to Ncmpp

* Wire loads
Cw_gatep gatep   vss     {cwire}
Cw_gaten gaten   vss     {cwire}
Cw_tailn tailn   vss     {cwire}
Cw_tailp tailp   vss     {cwire}
Cw_stagep stagep vss     {cwire}
Cw_stagen stagen vss     {cwire}
Cw_outp  outp    vss     {cwire}
Cw_outn  outn    vss     {cwire}
Cw_cm    cm      vss     {cwire}
Cw_calb  calb    vss     {cwire}
Cw_cal   cal     vss     {cwire}

.ends gain_stage
