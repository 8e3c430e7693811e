* ---------------------------------------------------------------------------
* divider.sp    eight 2 GHz phases, clk2g and clk1g with reset
* ---------------------------------------------------------------------------

.subckt divider clk0b clk180b rst_n clk2g0 clk2g90 clk2g180 clk2g270
+ clk2g45 clk2g135 clk2g225 clk2g315 clk2g clk1g vdd vss

* ---------------------------------------------------------------------------
* Johnson counter on the falling edge of clk0b
* ---------------------------------------------------------------------------
* Two flip-flops, a and b, divide by four. Reset holds a_sb and b_sb high,
* and every master input high, so the slaves keep a_s and b_s low on every
* clock edge and nothing moves when rst_n is released between edges.

* Local clock
Na_cnp   a_cn   clk0b  vdd    vdd  pmos_slvt  l=20n  nfin=4    $ two flip-flops, fan-out of about three
Na_cnn   a_cn   clk0b  vss    vss  nmos_slvt  l=20n  nfin=3
Na_cpp   a_cp   a_cn   vdd    vdd  pmos_slvt  l=20n  nfin=4    $ matched to Na_cnp
Na_cpn   a_cp   a_cn   vss    vss  nmos_slvt  l=20n  nfin=3

* a master, open while clk0b is high
Na_tmn   a_d    a_cp   a_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Na_tmp   a_d    a_cn   a_m    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_tmn
Na_fmp   a_mb   a_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Na_fmn   a_mb   a_m    vss    vss  nmos_slvt  l=20n  nfin=2
Na_kmp1  a_kmp  a_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Na_kmp2  a_m    a_cp   a_kmp  vdd  pmos_slvt  l=20n  nfin=1
Na_kmn2  a_m    a_cn   a_kmn  vss  nmos_slvt  l=20n  nfin=1
Na_kmn1  a_kmn  a_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* a slave, open while clk0b is low
Na_tsn   a_mb   a_cn   a_s    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Na_tsp   a_mb   a_cp   a_s    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_tsn
Na_fsp1  a_sb   a_s    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ NAND with rst_n holds a_sb high
Na_fsp2  a_sb   rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=2
Na_fsn1  a_sb   a_s    a_fsx  vss  nmos_slvt  l=20n  nfin=3    $ 3 fins for the two-high stack
Na_fsn2  a_fsx  rst_n  vss    vss  nmos_slvt  l=20n  nfin=3
Na_ksp1  a_ksp  a_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Na_ksp2  a_s    a_cn   a_ksp  vdd  pmos_slvt  l=20n  nfin=1
Na_ksn2  a_s    a_cp   a_ksn  vss  nmos_slvt  l=20n  nfin=1
Na_ksn1  a_ksn  a_sb   vss    vss  nmos_slvt  l=20n  nfin=1

* a input, the inverse of b with reset
Na_dp1   a_d    b_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ NAND, light load on b_sb
Na_dp2   a_d    rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=1
Na_dn1   a_d    b_sb   a_dx   vss  nmos_slvt  l=20n  nfin=2
Na_dn2   a_dx   rst_n  vss    vss  nmos_slvt  l=20n  nfin=2

* b master, open while clk0b is high, fed from a_sb
Nb_tmn   a_sb   a_cp   b_m    vss  nmos_slvt  l=20n  nfin=2    $ matched to Na_tmn
Nb_tmp   a_sb   a_cn   b_m    vdd  pmos_slvt  l=20n  nfin=2
Nb_fmp   b_mb   b_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Nb_fmn   b_mb   b_m    vss    vss  nmos_slvt  l=20n  nfin=2
Nb_kmp1  b_kmp  b_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nb_kmp2  b_m    a_cp   b_kmp  vdd  pmos_slvt  l=20n  nfin=1
Nb_kmn2  b_m    a_cn   b_kmn  vss  nmos_slvt  l=20n  nfin=1
Nb_kmn1  b_kmn  b_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* b slave, open while clk0b is low
Nb_tsn   b_mb   a_cn   b_s    vss  nmos_slvt  l=20n  nfin=2    $ matched to Na_tsn
Nb_tsp   b_mb   a_cp   b_s    vdd  pmos_slvt  l=20n  nfin=2
Nb_fsp1  b_sb   b_s    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_fsp1
Nb_fsp2  b_sb   rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=2
Nb_fsn1  b_sb   b_s    b_fsx  vss  nmos_slvt  l=20n  nfin=3
Nb_fsn2  b_fsx  rst_n  vss    vss  nmos_slvt  l=20n  nfin=3
Nb_ksp1  b_ksp  b_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nb_ksp2  b_s    a_cn   b_ksp  vdd  pmos_slvt  l=20n  nfin=1
Nb_ksn2  b_s    a_cp   b_ksn  vss  nmos_slvt  l=20n  nfin=1
Nb_ksn1  b_ksn  b_sb   vss    vss  nmos_slvt  l=20n  nfin=1

* Complementary slave nodes
* A clocked inverter from each master gives the slave's node of the other
* polarity at the same instant as a_s and b_s, so that every phase is two
* inverters from a node that switches when the slave opens.
Na_2p1   a_2x   a_mb   vdd    vdd  pmos_slvt  l=20n  nfin=2    $ clocked inverter, as fast as the slave's gate
Na_2p2   a_s2   a_cp   a_2x   vdd  pmos_slvt  l=20n  nfin=2
Na_2n2   a_s2   a_cn   a_2y   vss  nmos_slvt  l=20n  nfin=2
Na_2n1   a_2y   a_mb   vss    vss  nmos_slvt  l=20n  nfin=2
Nb_2p1   b_2x   b_mb   vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_2p1
Nb_2p2   b_s2   a_cp   b_2x   vdd  pmos_slvt  l=20n  nfin=2
Nb_2n2   b_s2   a_cn   b_2y   vss  nmos_slvt  l=20n  nfin=2
Nb_2n1   b_2y   b_mb   vss    vss  nmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Phases of the clk0 group
* ---------------------------------------------------------------------------
* clk2g0 and clk2g180 clock the retiming stages of all six demuxes as well,
* hence their size.

Na_0ap   a_0    a_s2   vdd    vdd  pmos_slvt  l=20n  nfin=3    $ fan-out of about three
Na_0an   a_0    a_s2   vss    vss  nmos_slvt  l=20n  nfin=2
Na_0bp   clk2g0 a_0    vdd    vdd  pmos_slvt  l=20n  nfin=10   $ 60 clocked gate fins
Na_0bn   clk2g0 a_0    vss    vss  nmos_slvt  l=20n  nfin=7
Na_2ap   a_2    a_s    vdd    vdd  pmos_slvt  l=20n  nfin=3    $ matched to Na_0ap
Na_2an   a_2    a_s    vss    vss  nmos_slvt  l=20n  nfin=2
Na_2bp   clk2g180 a_2  vdd    vdd  pmos_slvt  l=20n  nfin=10   $ matched to Na_0bp
Na_2bn   clk2g180 a_2  vss    vss  nmos_slvt  l=20n  nfin=7
Nb_1ap   b_1    b_s2   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ 12 clocked gate fins
Nb_1an   b_1    b_s2   vss    vss  nmos_slvt  l=20n  nfin=1
Nb_1bp   clk2g90 b_1   vdd    vdd  pmos_slvt  l=20n  nfin=3
Nb_1bn   clk2g90 b_1   vss    vss  nmos_slvt  l=20n  nfin=2
Nb_3ap   b_3    b_s    vdd    vdd  pmos_slvt  l=20n  nfin=1    $ matched to Nb_1ap
Nb_3an   b_3    b_s    vss    vss  nmos_slvt  l=20n  nfin=1
Nb_3bp   clk2g270 b_3  vdd    vdd  pmos_slvt  l=20n  nfin=3
Nb_3bn   clk2g270 b_3  vss    vss  nmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Phases of the clk180 group, a and b retimed on the falling edge of clk180b
* ---------------------------------------------------------------------------
* Each master takes a phase through a small inverter, since it is open while
* that phase switches. r and s then hold the states of a and b half a clk0b
* period later, and reset holds them as it holds a and b.

* Local clock
Nr_cnp   r_cn   clk180b vdd   vdd  pmos_slvt  l=20n  nfin=4    $ matched to Na_cnp
Nr_cnn   r_cn   clk180b vss   vss  nmos_slvt  l=20n  nfin=3
Nr_cpp   r_cp   r_cn   vdd    vdd  pmos_slvt  l=20n  nfin=4    $ matched to Na_cpp
Nr_cpn   r_cp   r_cn   vss    vss  nmos_slvt  l=20n  nfin=3

* Inputs
Nr_ip    r_d    clk2g180 vdd  vdd  pmos_slvt  l=20n  nfin=1    $ small, off the phase's critical node
Nr_in    r_d    clk2g180 vss  vss  nmos_slvt  l=20n  nfin=1
Ns_ip    s_d    clk2g270 vdd  vdd  pmos_slvt  l=20n  nfin=1    $ matched to Nr_ip
Ns_in    s_d    clk2g270 vss  vss  nmos_slvt  l=20n  nfin=1

* r master, open while clk180b is high
Nr_tmn   r_d    r_cp   r_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Nr_tmp   r_d    r_cn   r_m    vdd  pmos_slvt  l=20n  nfin=2
Nr_fmp   r_mb   r_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Nr_fmn   r_mb   r_m    vss    vss  nmos_slvt  l=20n  nfin=2
Nr_kmp1  r_kmp  r_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nr_kmp2  r_m    r_cp   r_kmp  vdd  pmos_slvt  l=20n  nfin=1
Nr_kmn2  r_m    r_cn   r_kmn  vss  nmos_slvt  l=20n  nfin=1
Nr_kmn1  r_kmn  r_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* r slave, open while clk180b is low
Nr_tsn   r_mb   r_cn   r_s    vss  nmos_slvt  l=20n  nfin=2    $ matched to Na_tsn
Nr_tsp   r_mb   r_cp   r_s    vdd  pmos_slvt  l=20n  nfin=2
Nr_fsp1  r_sb   r_s    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_fsp1
Nr_fsp2  r_sb   rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=2
Nr_fsn1  r_sb   r_s    r_fsx  vss  nmos_slvt  l=20n  nfin=3
Nr_fsn2  r_fsx  rst_n  vss    vss  nmos_slvt  l=20n  nfin=3
Nr_ksp1  r_ksp  r_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nr_ksp2  r_s    r_cn   r_ksp  vdd  pmos_slvt  l=20n  nfin=1
Nr_ksn2  r_s    r_cp   r_ksn  vss  nmos_slvt  l=20n  nfin=1
Nr_ksn1  r_ksn  r_sb   vss    vss  nmos_slvt  l=20n  nfin=1
Nr_2p1   r_2x   r_mb   vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_2p1
Nr_2p2   r_s2   r_cp   r_2x   vdd  pmos_slvt  l=20n  nfin=2
Nr_2n2   r_s2   r_cn   r_2y   vss  nmos_slvt  l=20n  nfin=2
Nr_2n1   r_2y   r_mb   vss    vss  nmos_slvt  l=20n  nfin=2

* s master, open while clk180b is high
Ns_tmn   s_d    r_cp   s_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Ns_tmp   s_d    r_cn   s_m    vdd  pmos_slvt  l=20n  nfin=2
Ns_fmp   s_mb   s_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Ns_fmn   s_mb   s_m    vss    vss  nmos_slvt  l=20n  nfin=2
Ns_kmp1  s_kmp  s_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Ns_kmp2  s_m    r_cp   s_kmp  vdd  pmos_slvt  l=20n  nfin=1
Ns_kmn2  s_m    r_cn   s_kmn  vss  nmos_slvt  l=20n  nfin=1
Ns_kmn1  s_kmn  s_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* s slave, open while clk180b is low
Ns_tsn   s_mb   r_cn   s_s    vss  nmos_slvt  l=20n  nfin=2    $ matched to Na_tsn
Ns_tsp   s_mb   r_cp   s_s    vdd  pmos_slvt  l=20n  nfin=2
Ns_fsp1  s_sb   s_s    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_fsp1
Ns_fsp2  s_sb   rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=2
Ns_fsn1  s_sb   s_s    s_fsx  vss  nmos_slvt  l=20n  nfin=3
Ns_fsn2  s_fsx  rst_n  vss    vss  nmos_slvt  l=20n  nfin=3
Ns_ksp1  s_ksp  s_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Ns_ksp2  s_s    r_cn   s_ksp  vdd  pmos_slvt  l=20n  nfin=1
Ns_ksn2  s_s    r_cp   s_ksn  vss  nmos_slvt  l=20n  nfin=1
Ns_ksn1  s_ksn  s_sb   vss    vss  nmos_slvt  l=20n  nfin=1
Ns_2p1   s_2x   s_mb   vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_2p1
Ns_2p2   s_s2   r_cp   s_2x   vdd  pmos_slvt  l=20n  nfin=2
Ns_2n2   s_s2   r_cn   s_2y   vss  nmos_slvt  l=20n  nfin=2
Ns_2n1   s_2y   s_mb   vss    vss  nmos_slvt  l=20n  nfin=2

* Dummy load
* s_sb carries the gates that b_sb drives into a's input.
Ns_xp    vdd    s_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ matched to Na_dp1
Ns_xn    vss    s_sb   vss    vss  nmos_slvt  l=20n  nfin=2    $ matched to Na_dn1

* Phases
Nr_1ap   r_1    r_s2   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ matched to Nb_1ap
Nr_1an   r_1    r_s2   vss    vss  nmos_slvt  l=20n  nfin=1
Nr_1bp   clk2g45 r_1   vdd    vdd  pmos_slvt  l=20n  nfin=3
Nr_1bn   clk2g45 r_1   vss    vss  nmos_slvt  l=20n  nfin=2
Nr_3ap   r_3    r_s    vdd    vdd  pmos_slvt  l=20n  nfin=1
Nr_3an   r_3    r_s    vss    vss  nmos_slvt  l=20n  nfin=1
Nr_3bp   clk2g225 r_3  vdd    vdd  pmos_slvt  l=20n  nfin=3
Nr_3bn   clk2g225 r_3  vss    vss  nmos_slvt  l=20n  nfin=2
Ns_1ap   s_1    s_s2   vdd    vdd  pmos_slvt  l=20n  nfin=1
Ns_1an   s_1    s_s2   vss    vss  nmos_slvt  l=20n  nfin=1
Ns_1bp   clk2g135 s_1  vdd    vdd  pmos_slvt  l=20n  nfin=3
Ns_1bn   clk2g135 s_1  vss    vss  nmos_slvt  l=20n  nfin=2
Ns_3ap   s_3    s_s    vdd    vdd  pmos_slvt  l=20n  nfin=1
Ns_3an   s_3    s_s    vss    vss  nmos_slvt  l=20n  nfin=1
Ns_3bp   clk2g315 s_3  vdd    vdd  pmos_slvt  l=20n  nfin=3
Ns_3bn   clk2g315 s_3  vss    vss  nmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* clk2g for the logic, and clk1g, toggling on its rising edge
* ---------------------------------------------------------------------------

Ng_ap    g_a    a_s    vdd    vdd  pmos_slvt  l=20n  nfin=1    $ light load on a_s
Ng_an    g_a    a_s    vss    vss  nmos_slvt  l=20n  nfin=1
Ng_bp    clk2g  g_a    vdd    vdd  pmos_slvt  l=20n  nfin=3    $ the logic and clk1g's local clock
Ng_bn    clk2g  g_a    vss    vss  nmos_slvt  l=20n  nfin=2

* Local clock
Nc_cnp   c_cn   clk2g  vdd    vdd  pmos_slvt  l=20n  nfin=2    $ fan-out of about three
Nc_cnn   c_cn   clk2g  vss    vss  nmos_slvt  l=20n  nfin=2
Nc_cpp   c_cp   c_cn   vdd    vdd  pmos_slvt  l=20n  nfin=2
Nc_cpn   c_cp   c_cn   vss    vss  nmos_slvt  l=20n  nfin=2

* Master, open while clk2g is low
Nc_tmn   c_d    c_cn   c_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Nc_tmp   c_d    c_cp   c_m    vdd  pmos_slvt  l=20n  nfin=2
Nc_fmp   c_mb   c_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Nc_fmn   c_mb   c_m    vss    vss  nmos_slvt  l=20n  nfin=2
Nc_kmp1  c_kmp  c_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nc_kmp2  c_m    c_cn   c_kmp  vdd  pmos_slvt  l=20n  nfin=1
Nc_kmn2  c_m    c_cp   c_kmn  vss  nmos_slvt  l=20n  nfin=1
Nc_kmn1  c_kmn  c_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* Slave, open while clk2g is high
Nc_tsn   c_mb   c_cp   c_s    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Nc_tsp   c_mb   c_cn   c_s    vdd  pmos_slvt  l=20n  nfin=2
Nc_fsp1  c_sb   c_s    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ NAND with rst_n holds c_sb high
Nc_fsp2  c_sb   rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=2
Nc_fsn1  c_sb   c_s    c_fsx  vss  nmos_slvt  l=20n  nfin=3    $ 3 fins for the two-high stack
Nc_fsn2  c_fsx  rst_n  vss    vss  nmos_slvt  l=20n  nfin=3
Nc_ksp1  c_ksp  c_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nc_ksp2  c_s    c_cp   c_ksp  vdd  pmos_slvt  l=20n  nfin=1
Nc_ksn2  c_s    c_cn   c_ksn  vss  nmos_slvt  l=20n  nfin=1
Nc_ksn1  c_ksn  c_sb   vss    vss  nmos_slvt  l=20n  nfin=1

* Toggle feedback with reset
Nc_dp1   c_d    c_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ NAND, light load on c_sb
Nc_dp2   c_d    rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=1
Nc_dn1   c_d    c_sb   c_dx   vss  nmos_slvt  l=20n  nfin=2
Nc_dn2   c_dx   rst_n  vss    vss  nmos_slvt  l=20n  nfin=2

* Output
Nc_op    clk1g  c_sb   vdd    vdd  pmos_slvt  l=20n  nfin=6    $ drives the logic
Nc_on    clk1g  c_sb   vss    vss  nmos_slvt  l=20n  nfin=4

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_rst_n    rst_n    vss  {cwire}
Cw_a_cn     a_cn     vss  {cwire}
Cw_a_cp     a_cp     vss  {cwire}
Cw_a_d      a_d      vss  {cwire}
Cw_a_dx     a_dx     vss  {cwire}
Cw_a_m      a_m      vss  {cwire}
Cw_a_mb     a_mb     vss  {cwire}
Cw_a_kmp    a_kmp    vss  {cwire}
Cw_a_kmn    a_kmn    vss  {cwire}
Cw_a_s      a_s      vss  {cwire}
Cw_a_sb     a_sb     vss  {cwire}
Cw_a_fsx    a_fsx    vss  {cwire}
Cw_a_ksp    a_ksp    vss  {cwire}
Cw_a_ksn    a_ksn    vss  {cwire}
Cw_b_m      b_m      vss  {cwire}
Cw_b_mb     b_mb     vss  {cwire}
Cw_b_kmp    b_kmp    vss  {cwire}
Cw_b_kmn    b_kmn    vss  {cwire}
Cw_b_s      b_s      vss  {cwire}
Cw_b_sb     b_sb     vss  {cwire}
Cw_b_fsx    b_fsx    vss  {cwire}
Cw_b_ksp    b_ksp    vss  {cwire}
Cw_b_ksn    b_ksn    vss  {cwire}
Cw_a_s2     a_s2     vss  {cwire}
Cw_a_2x     a_2x     vss  {cwire}
Cw_a_2y     a_2y     vss  {cwire}
Cw_b_s2     b_s2     vss  {cwire}
Cw_b_2x     b_2x     vss  {cwire}
Cw_b_2y     b_2y     vss  {cwire}

Cw_a_0      a_0      vss  {cwire}
Cw_a_2      a_2      vss  {cwire}
Cw_b_1      b_1      vss  {cwire}
Cw_b_3      b_3      vss  {cwire}
Cw_clk2g0   clk2g0   vss  {cwire}
Cw_clk2g90  clk2g90  vss  {cwire}
Cw_clk2g180 clk2g180 vss  {cwire}
Cw_clk2g270 clk2g270 vss  {cwire}

Cw_r_cn     r_cn     vss  {cwire}
Cw_r_cp     r_cp     vss  {cwire}
Cw_r_d      r_d      vss  {cwire}
Cw_s_d      s_d      vss  {cwire}
Cw_r_m      r_m      vss  {cwire}
Cw_r_mb     r_mb     vss  {cwire}
Cw_r_kmp    r_kmp    vss  {cwire}
Cw_r_kmn    r_kmn    vss  {cwire}
Cw_r_s      r_s      vss  {cwire}
Cw_r_sb     r_sb     vss  {cwire}
Cw_r_fsx    r_fsx    vss  {cwire}
Cw_r_ksp    r_ksp    vss  {cwire}
Cw_r_ksn    r_ksn    vss  {cwire}
Cw_s_m      s_m      vss  {cwire}
Cw_s_mb     s_mb     vss  {cwire}
Cw_s_kmp    s_kmp    vss  {cwire}
Cw_s_kmn    s_kmn    vss  {cwire}
Cw_s_s      s_s      vss  {cwire}
Cw_s_sb     s_sb     vss  {cwire}
Cw_s_fsx    s_fsx    vss  {cwire}
Cw_s_ksp    s_ksp    vss  {cwire}
Cw_s_ksn    s_ksn    vss  {cwire}
Cw_r_s2     r_s2     vss  {cwire}
Cw_r_2x     r_2x     vss  {cwire}
Cw_r_2y     r_2y     vss  {cwire}
Cw_s_s2     s_s2     vss  {cwire}
Cw_s_2x     s_2x     vss  {cwire}
Cw_s_2y     s_2y     vss  {cwire}

Cw_r_1      r_1      vss  {cwire}
Cw_r_3      r_3      vss  {cwire}
Cw_s_1      s_1      vss  {cwire}
Cw_s_3      s_3      vss  {cwire}
Cw_clk2g45  clk2g45  vss  {cwire}
Cw_clk2g135 clk2g135 vss  {cwire}
Cw_clk2g225 clk2g225 vss  {cwire}
Cw_clk2g315 clk2g315 vss  {cwire}

Cw_g_a      g_a      vss  {cwire}
Cw_clk2g    clk2g    vss  {cwire}
Cw_c_cn     c_cn     vss  {cwire}
Cw_c_cp     c_cp     vss  {cwire}
Cw_c_d      c_d      vss  {cwire}
Cw_c_dx     c_dx     vss  {cwire}
Cw_c_m      c_m      vss  {cwire}
Cw_c_mb     c_mb     vss  {cwire}
Cw_c_kmp    c_kmp    vss  {cwire}
Cw_c_kmn    c_kmn    vss  {cwire}
Cw_c_s      c_s      vss  {cwire}
Cw_c_sb     c_sb     vss  {cwire}
Cw_c_fsx    c_fsx    vss  {cwire}
Cw_c_ksp    c_ksp    vss  {cwire}
Cw_c_ksn    c_ksn    vss  {cwire}
Cw_clk1g    clk1g    vss  {cwire}

* ---------------------------------------------------------------------------
* Power-up state
* ---------------------------------------------------------------------------
* The clocked inverters' outputs float while their slaves are closed, which
* leaves seventeen dividers without an operating point at ss_cold. They start
* at ground and take their states from the first clock cycle.

.ic v(a_s2)=0 v(b_s2)=0 v(r_s2)=0 v(s_s2)=0

.ends divider
