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
Cfbp     gatep   outn    {10f*cscale}      $ closes the gain loop
Cfbn     gaten   outp    {10f*cscale}      $ matched to Cfbp
Rfbp     gatep   outn    {20meg*rscale}    $ trip-point bias, corner below 1 MHz
Rfbn     gaten   outp    {20meg*rscale}    $ matched to Rfbp

* ---------------------------------------------------------------------------
* Complementary pairs and self-biased tails
* ---------------------------------------------------------------------------

Nnp      outn    gatep   tailn   vss   nmos_lvt   l=20n nfin=144   $ lvt for the gain the loop needs
Nnn      outp    gaten   tailn   vss   nmos_lvt   l=20n nfin=144   $ matched to Nnp
Npp      outn    gatep   tailp   vdd   pmos_lvt   l=20n nfin=192   $ trip point near mid-rail
Npn      outp    gaten   tailp   vdd   pmos_lvt   l=20n nfin=192   $ matched to Npp
Ntailn   tailn   cm      vss     vss   nmos_slvt  l=20n nfin=384   $ linear region, VDS of 15 to 30 mV
Ntailp   tailp   cm      vdd     vdd   pmos_slvt  l=20n nfin=512   $ linear region, matched to Ntailn

* Common-mode sense
Rcmp     outp    cm      {20k*rscale}      $ well above the output resistance
Rcmn     outn    cm      {20k*rscale}      $ matched to Rcmp

* ---------------------------------------------------------------------------
* Calibration short
* ---------------------------------------------------------------------------
* The gates are shorted as well as the outputs, because the output switch
* alone leaves a share of the data at the slicers.

Ncalbn   calb    cal     vss     vss   nmos_slvt  l=20n nfin=2     $ drives four switch gates
Ncalbp   calb    cal     vdd     vdd   pmos_slvt  l=20n nfin=3     $ 3:2 over N for equal edges
Nshortn  outp    cal     outn    vss   nmos_slvt  l=20n nfin=8     $ small to spare the bandwidth
Nshortp  outp    calb    outn    vdd   pmos_slvt  l=20n nfin=8     $ conducts near mid-rail with Nshortn
Ngaten   gatep   cal     gaten   vss   nmos_slvt  l=20n nfin=4     $ gates see only capacitance
Ngatep   gatep   calb    gaten   vdd   pmos_slvt  l=20n nfin=4     $ paired with Ngaten

* Wire loads
Cw_gatep gatep   vss     {cwire}
Cw_gaten gaten   vss     {cwire}
Cw_tailn tailn   vss     {cwire}
Cw_tailp tailp   vss     {cwire}
Cw_outp  outp    vss     {cwire}
Cw_outn  outn    vss     {cwire}
Cw_cm    cm      vss     {cwire}
Cw_calb  calb    vss     {cwire}
Cw_cal   cal     vss     {cwire}

.ends gain_stage
