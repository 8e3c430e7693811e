* ---------------------------------------------------------------------------
* divider.sp    4, 2 and 1 GHz clocks with reset
* ---------------------------------------------------------------------------

.subckt divider clk0b clk180b rst_n clk4g0 clk4g180 clk2g clk1g vdd vss

* ---------------------------------------------------------------------------
* clk4g0, toggles on the falling edge of clk0b
* ---------------------------------------------------------------------------

* Local clock
Na_cnp   a_cn   clk0b  vdd    vdd  pmos_slvt  l=20n  nfin=3    $ fan-out of about three
Na_cnn   a_cn   clk0b  vss    vss  nmos_slvt  l=20n  nfin=2
Na_cpp   a_cp   a_cn   vdd    vdd  pmos_slvt  l=20n  nfin=3    $ matched to Na_cnp
Na_cpn   a_cp   a_cn   vss    vss  nmos_slvt  l=20n  nfin=2

* Master, open while clk0b is high
Na_tmn   a_d    a_cp   a_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Na_tmp   a_d    a_cn   a_m    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Na_tmn
Na_fmp   a_mb   a_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Na_fmn   a_mb   a_m    vss    vss  nmos_slvt  l=20n  nfin=2
Na_kmp1  a_kmp  a_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Na_kmp2  a_m    a_cp   a_kmp  vdd  pmos_slvt  l=20n  nfin=1
Na_kmn2  a_m    a_cn   a_kmn  vss  nmos_slvt  l=20n  nfin=1
Na_kmn1  a_kmn  a_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* Slave, open while clk0b is low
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

* Toggle feedback with reset
* Reset forces the master input high, so the slave keeps a_s low on every
* clock edge and nothing moves when rst_n is released between edges.
Na_dp1   a_d    a_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ NAND, light load on a_sb
Na_dp2   a_d    rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=1
Na_dn1   a_d    a_sb   a_dx   vss  nmos_slvt  l=20n  nfin=2
Na_dn2   a_dx   rst_n  vss    vss  nmos_slvt  l=20n  nfin=2

* Output
Na_op    clk4g0 a_sb   vdd    vdd  pmos_slvt  l=20n  nfin=6    $ drives three demuxes and two flip-flops
Na_on    clk4g0 a_sb   vss    vss  nmos_slvt  l=20n  nfin=4

* ---------------------------------------------------------------------------
* clk4g180, clk4g0 retimed on the falling edge of clk180b
* ---------------------------------------------------------------------------

* Local clock
Nr_cnp   r_cn   clk180b vdd   vdd  pmos_slvt  l=20n  nfin=3    $ matched to Na_cnp
Nr_cnn   r_cn   clk180b vss   vss  nmos_slvt  l=20n  nfin=2
Nr_cpp   r_cp   r_cn   vdd    vdd  pmos_slvt  l=20n  nfin=3    $ matched to Na_cpp
Nr_cpn   r_cp   r_cn   vss    vss  nmos_slvt  l=20n  nfin=2

* Input
* clk4g0 is inverted here rather than taken from a_sb, because the open
* master would load a_sb and slow clk4g0.
Nr_ip    r_d    clk4g0 vdd    vdd  pmos_slvt  l=20n  nfin=2    $ small, off the clk4g0 critical node
Nr_in    r_d    clk4g0 vss    vss  nmos_slvt  l=20n  nfin=1

* Master, open while clk180b is high
Nr_tmn   r_d    r_cp   r_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Nr_tmp   r_d    r_cn   r_m    vdd  pmos_slvt  l=20n  nfin=2
Nr_fmp   r_mb   r_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Nr_fmn   r_mb   r_m    vss    vss  nmos_slvt  l=20n  nfin=2
Nr_kmp1  r_kmp  r_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nr_kmp2  r_m    r_cp   r_kmp  vdd  pmos_slvt  l=20n  nfin=1
Nr_kmn2  r_m    r_cn   r_kmn  vss  nmos_slvt  l=20n  nfin=1
Nr_kmn1  r_kmn  r_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* Slave, open while clk180b is low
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

* Output
Nr_op    clk4g180 r_sb vdd    vdd  pmos_slvt  l=20n  nfin=6    $ matched to Na_op
Nr_on    clk4g180 r_sb vss    vss  nmos_slvt  l=20n  nfin=4

* Dummy loads
* r_sb and clk4g180 carry the gates that a_sb and clk4g0 drive, so that
* clk4g180 trails clk4g0 by exactly half a clk0b period.
Nr_xp1   vdd    r_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ matched to Na_dp1
Nr_xn1   vss    r_sb   vss    vss  nmos_slvt  l=20n  nfin=2    $ matched to Na_dn1
Nr_xp2   vdd    clk4g180 vdd  vdd  pmos_slvt  l=20n  nfin=4    $ matched to Nb_cnp and Nr_ip
Nr_xn2   vss    clk4g180 vss  vss  nmos_slvt  l=20n  nfin=3    $ matched to Nb_cnn and Nr_in

* ---------------------------------------------------------------------------
* clk2g, toggles on the rising edge of clk4g0
* ---------------------------------------------------------------------------

* Local clock
Nb_cnp   b_cn   clk4g0 vdd    vdd  pmos_slvt  l=20n  nfin=2    $ fan-out of about three
Nb_cnn   b_cn   clk4g0 vss    vss  nmos_slvt  l=20n  nfin=2
Nb_cpp   b_cp   b_cn   vdd    vdd  pmos_slvt  l=20n  nfin=2
Nb_cpn   b_cp   b_cn   vss    vss  nmos_slvt  l=20n  nfin=2

* Master, open while clk4g0 is low
Nb_tmn   b_d    b_cn   b_m    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Nb_tmp   b_d    b_cp   b_m    vdd  pmos_slvt  l=20n  nfin=2
Nb_fmp   b_mb   b_m    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ storage inverter
Nb_fmn   b_mb   b_m    vss    vss  nmos_slvt  l=20n  nfin=2
Nb_kmp1  b_kmp  b_mb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nb_kmp2  b_m    b_cn   b_kmp  vdd  pmos_slvt  l=20n  nfin=1
Nb_kmn2  b_m    b_cp   b_kmn  vss  nmos_slvt  l=20n  nfin=1
Nb_kmn1  b_kmn  b_mb   vss    vss  nmos_slvt  l=20n  nfin=1

* Slave, open while clk4g0 is high
* clk4g0 sits low in reset, so the NAND and the keeper clear b_s without a clock.
Nb_tsn   b_mb   b_cp   b_s    vss  nmos_slvt  l=20n  nfin=2    $ input gate
Nb_tsp   b_mb   b_cn   b_s    vdd  pmos_slvt  l=20n  nfin=2
Nb_fsp1  b_sb   b_s    vdd    vdd  pmos_slvt  l=20n  nfin=2    $ NAND with rst_n holds b_sb high
Nb_fsp2  b_sb   rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=2
Nb_fsn1  b_sb   b_s    b_fsx  vss  nmos_slvt  l=20n  nfin=3    $ 3 fins for the two-high stack
Nb_fsn2  b_fsx  rst_n  vss    vss  nmos_slvt  l=20n  nfin=3
Nb_ksp1  b_ksp  b_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ clocked keeper, off while open
Nb_ksp2  b_s    b_cp   b_ksp  vdd  pmos_slvt  l=20n  nfin=1
Nb_ksn2  b_s    b_cn   b_ksn  vss  nmos_slvt  l=20n  nfin=1
Nb_ksn1  b_ksn  b_sb   vss    vss  nmos_slvt  l=20n  nfin=1

* Toggle feedback with reset
Nb_dp1   b_d    b_sb   vdd    vdd  pmos_slvt  l=20n  nfin=1    $ NAND, light load on b_sb
Nb_dp2   b_d    rst_n  vdd    vdd  pmos_slvt  l=20n  nfin=1
Nb_dn1   b_d    b_sb   b_dx   vss  nmos_slvt  l=20n  nfin=2
Nb_dn2   b_dx   rst_n  vss    vss  nmos_slvt  l=20n  nfin=2

* Output
Nb_op    clk2g  b_sb   vdd    vdd  pmos_slvt  l=20n  nfin=12   $ drives six demuxes, a flip-flop and the logic
Nb_on    clk2g  b_sb   vss    vss  nmos_slvt  l=20n  nfin=8

* ---------------------------------------------------------------------------
* clk1g, toggles on the rising edge of clk2g
* ---------------------------------------------------------------------------

* Local clock
Nc_cnp   c_cn   clk2g  vdd    vdd  pmos_slvt  l=20n  nfin=2    $ matched to Nb_cnp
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
Cw_clk4g0   clk4g0   vss  {cwire}

Cw_r_cn     r_cn     vss  {cwire}
Cw_r_cp     r_cp     vss  {cwire}
Cw_r_d      r_d      vss  {cwire}
Cw_r_m      r_m      vss  {cwire}
Cw_r_mb     r_mb     vss  {cwire}
Cw_r_kmp    r_kmp    vss  {cwire}
Cw_r_kmn    r_kmn    vss  {cwire}
Cw_r_s      r_s      vss  {cwire}
Cw_r_sb     r_sb     vss  {cwire}
Cw_r_fsx    r_fsx    vss  {cwire}
Cw_r_ksp    r_ksp    vss  {cwire}
Cw_r_ksn    r_ksn    vss  {cwire}
Cw_clk4g180 clk4g180 vss  {cwire}

Cw_b_cn     b_cn     vss  {cwire}
Cw_b_cp     b_cp     vss  {cwire}
Cw_b_d      b_d      vss  {cwire}
Cw_b_dx     b_dx     vss  {cwire}
Cw_b_m      b_m      vss  {cwire}
Cw_b_mb     b_mb     vss  {cwire}
Cw_b_kmp    b_kmp    vss  {cwire}
Cw_b_kmn    b_kmn    vss  {cwire}
Cw_b_s      b_s      vss  {cwire}
Cw_b_sb     b_sb     vss  {cwire}
Cw_b_fsx    b_fsx    vss  {cwire}
Cw_b_ksp    b_ksp    vss  {cwire}
Cw_b_ksn    b_ksn    vss  {cwire}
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

.ends divider
