* ---------------------------------------------------------------------------
* slicer.sp    StrongARM slicer with threshold pair and SR latch
* ---------------------------------------------------------------------------

.subckt slicer inp inn refp refn clk q qb vdd vss

* Input and threshold devices
* All four share one source node rather than a tail per pair. At an outer
* threshold the devices left on (inp and refp, or inn and refn) then form one
* pair and keep the gain, where two tailed pairs would both be fully steered.
* A divider ahead of the gates would halve the signal and double the offset.
* Note that an outer threshold moves by twice any common-mode difference
* between refp/refn and inp/inn.
Ninp     xp      inp     src     vss  nmos_slvt l=20n nfin=8   $ gm for integration noise, against input capacitance
Nrefn    xp      refn    src     vss  nmos_slvt l=20n nfin=8   $ matched to Ninp for unity threshold gain
Ninn     xn      inn     src     vss  nmos_slvt l=20n nfin=8   $ matched to Ninp
Nrefp    xn      refp    src     vss  nmos_slvt l=20n nfin=8   $ matched to Nrefn
Ntail    src     clk     vss     vss  nmos_slvt l=20n nfin=16  $ holds the source node near vss

* Drain capacitors
* They lengthen the integration, which narrows its noise bandwidth. A gate
* to vss holds its capacitance while the drains sit above its threshold and
* loses most of it once they fall in regeneration.
Ncxp     vss     xp      vss     vss  nmos_lvt  l=20n nfin=32  $ integration window near 15 ps at ss_hot
Ncxn     vss     xn      vss     vss  nmos_lvt  l=20n nfin=32  $ matched to Ncxp

* Reference neutralization
* The references come from the DAC's high output impedance. Each gets a gate
* on the opposite drain that matches the overlap capacitance of its own
* device, so the drains' fall during the long integration no longer kicks
* refp against refn and pulls the outer thresholds toward zero.
Nntp     xp      refp    xp      vss  nmos_slvt l=20n nfin=4   $ two overlaps, as Nrefp's drain overlap
Nntn     xn      refn    xn      vss  nmos_slvt l=20n nfin=4   $ matched to Nntp

* Regenerative latch
Nlatp    setb    resetb  xp      vss  nmos_slvt l=20n nfin=4   $ regeneration gm
Nlatn    resetb  setb    xn      vss  nmos_slvt l=20n nfin=4   $ matched to Nlatp
Nloadp   setb    resetb  vdd     vdd  pmos_slvt l=20n nfin=2   $ restores the losing side
Nloadn   resetb  setb    vdd     vdd  pmos_slvt l=20n nfin=2   $ matched to Nloadp

* Precharge
Npres    setb    clk     vdd     vdd  pmos_slvt l=20n nfin=2   $ full reset within the low phase
Nprer    resetb  clk     vdd     vdd  pmos_slvt l=20n nfin=2   $ matched to Npres
Nprexp   xp      clk     vdd     vdd  pmos_slvt l=20n nfin=4   $ recharges xp and Ncxp within the low phase
Nprexn   xn      clk     vdd     vdd  pmos_slvt l=20n nfin=4   $ matched to Nprexp

* Output inverters
* The SR latch sees setb and resetb only through inverters, because its gate
* load changes with the state it holds and would leave the slicer a memory of
* its last decision.
Nsetip   set     setb    vdd     vdd  pmos_slvt l=20n nfin=2   $ small load on setb
Nsetin   set     setb    vss     vss  nmos_slvt l=20n nfin=2   $ small load on setb
Nresip   reset   resetb  vdd     vdd  pmos_slvt l=20n nfin=2   $ matched to Nsetip
Nresin   reset   resetb  vss     vss  nmos_slvt l=20n nfin=2   $ matched to Nsetin
Nsetdp   setd    set     vdd     vdd  pmos_slvt l=20n nfin=2   $ drives the q pull-up
Nsetdn   setd    set     vss     vss  nmos_slvt l=20n nfin=2   $ drives the q pull-up
Nresdp   resetd  reset   vdd     vdd  pmos_slvt l=20n nfin=2   $ matched to Nsetdp
Nresdn   resetd  reset   vss     vss  nmos_slvt l=20n nfin=2   $ matched to Nsetdn

* Output SR latch
Nqup     q       setd    vdd     vdd  pmos_slvt l=20n nfin=3   $ overpowers the keeper
Nqdn     q       reset   vss     vss  nmos_slvt l=20n nfin=3   $ overpowers the keeper
Nqbup    qb      resetd  vdd     vdd  pmos_slvt l=20n nfin=3   $ matched to Nqup
Nqbdn    qb      set     vss     vss  nmos_slvt l=20n nfin=3   $ matched to Nqdn
Nkqp     q       qb      vdd     vdd  pmos_rvt  l=20n nfin=1   $ weak keeper
Nkqn     q       qb      vss     vss  nmos_rvt  l=20n nfin=1   $ weak keeper
Nkqbp    qb      q       vdd     vdd  pmos_rvt  l=20n nfin=1   $ matched to Nkqp
Nkqbn    qb      q       vss     vss  nmos_rvt  l=20n nfin=1   $ matched to Nkqn

* Wire loads
Cw_xp      xp      vss  {cwire}
Cw_xn      xn      vss  {cwire}
Cw_src     src     vss  {cwire}
Cw_setb    setb    vss  {cwire}
Cw_resetb  resetb  vss  {cwire}
Cw_set     set     vss  {cwire}
Cw_reset   reset   vss  {cwire}
Cw_setd    setd    vss  {cwire}
Cw_resetd  resetd  vss  {cwire}
Cw_q       q       vss  {cwire}
Cw_qb      qb      vss  {cwire}

.ends slicer
