* ---------------------------------------------------------------------------
* demux.sp    two-stage 1:4 demultiplexer of one slicer output
* ---------------------------------------------------------------------------

.subckt demux d clk4g clk2g q3 q2 q1 q0 vdd vss

* ---------------------------------------------------------------------------
* Local clocks
* ---------------------------------------------------------------------------

Nc4np    c4n   clk4g vdd   vdd  pmos_slvt  l=20n  nfin=3        $ drives five latches
Nc4nn    c4n   clk4g vss   vss  nmos_slvt  l=20n  nfin=2
Nc4pp    c4p   c4n   vdd   vdd  pmos_slvt  l=20n  nfin=3        $ matched to Nc4np
Nc4pn    c4p   c4n   vss   vss  nmos_slvt  l=20n  nfin=2

Nc2np    c2n   clk2g vdd   vdd  pmos_slvt  l=20n  nfin=4        $ drives ten latches
Nc2nn    c2n   clk2g vss   vss  nmos_slvt  l=20n  nfin=3
Nc2pp    c2p   c2n   vdd   vdd  pmos_slvt  l=20n  nfin=4        $ matched to Nc2np
Nc2pn    c2p   c2n   vss   vss  nmos_slvt  l=20n  nfin=3

* ---------------------------------------------------------------------------
* Stage 1 at 8 Gb/s, static latches
* ---------------------------------------------------------------------------
* Each latch is a transmission gate, a storage inverter, a clocked keeper
* and an output inverter, and does not invert.

* Even bits, taken on the rising edge of clk4g
Nt1n     d     c4n   x1    vss  nmos_slvt  l=20n  nfin=2        $ input gate
Nt1p     d     c4p   x1    vdd  pmos_slvt  l=20n  nfin=2        $ matched to Nt1n
Nf1p     x1b   x1    vdd   vdd  pmos_slvt  l=20n  nfin=2        $ storage inverter
Nf1n     x1b   x1    vss   vss  nmos_slvt  l=20n  nfin=2
Nk1p1    k1p   x1b   vdd   vdd  pmos_slvt  l=20n  nfin=1        $ keeper, weak and off while open
Nk1p2    x1    c4n   k1p   vdd  pmos_slvt  l=20n  nfin=1
Nk1n2    x1    c4p   k1n   vss  nmos_slvt  l=20n  nfin=1
Nk1n1    k1n   x1b   vss   vss  nmos_slvt  l=20n  nfin=1
No1p     r1    x1b   vdd   vdd  pmos_slvt  l=20n  nfin=2        $ drives the next latch or the logic
No1n     r1    x1b   vss   vss  nmos_slvt  l=20n  nfin=2

Nt2n     r1    c4p   x2    vss  nmos_slvt  l=20n  nfin=2
Nt2p     r1    c4n   x2    vdd  pmos_slvt  l=20n  nfin=2
Nf2p     x2b   x2    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf2n     x2b   x2    vss   vss  nmos_slvt  l=20n  nfin=2
Nk2p1    k2p   x2b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk2p2    x2    c4p   k2p   vdd  pmos_slvt  l=20n  nfin=1
Nk2n2    x2    c4n   k2n   vss  nmos_slvt  l=20n  nfin=1
Nk2n1    k2n   x2b   vss   vss  nmos_slvt  l=20n  nfin=1
No2p     r2    x2b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No2n     r2    x2b   vss   vss  nmos_slvt  l=20n  nfin=2

* Even bits, held to the falling edge
Nt3n     r2    c4n   x3    vss  nmos_slvt  l=20n  nfin=2
Nt3p     r2    c4p   x3    vdd  pmos_slvt  l=20n  nfin=2
Nf3p     x3b   x3    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf3n     x3b   x3    vss   vss  nmos_slvt  l=20n  nfin=2
Nk3p1    k3p   x3b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk3p2    x3    c4n   k3p   vdd  pmos_slvt  l=20n  nfin=1
Nk3n2    x3    c4p   k3n   vss  nmos_slvt  l=20n  nfin=1
Nk3n1    k3n   x3b   vss   vss  nmos_slvt  l=20n  nfin=1
No3p     ev    x3b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No3n     ev    x3b   vss   vss  nmos_slvt  l=20n  nfin=2

* Odd bits, taken on the falling edge of clk4g
Nt4n     d     c4p   x4    vss  nmos_slvt  l=20n  nfin=2
Nt4p     d     c4n   x4    vdd  pmos_slvt  l=20n  nfin=2
Nf4p     x4b   x4    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf4n     x4b   x4    vss   vss  nmos_slvt  l=20n  nfin=2
Nk4p1    k4p   x4b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk4p2    x4    c4p   k4p   vdd  pmos_slvt  l=20n  nfin=1
Nk4n2    x4    c4n   k4n   vss  nmos_slvt  l=20n  nfin=1
Nk4n1    k4n   x4b   vss   vss  nmos_slvt  l=20n  nfin=1
No4p     f1    x4b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No4n     f1    x4b   vss   vss  nmos_slvt  l=20n  nfin=2

Nt5n     f1    c4n   x5    vss  nmos_slvt  l=20n  nfin=2
Nt5p     f1    c4p   x5    vdd  pmos_slvt  l=20n  nfin=2
Nf5p     x5b   x5    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf5n     x5b   x5    vss   vss  nmos_slvt  l=20n  nfin=2
Nk5p1    k5p   x5b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk5p2    x5    c4n   k5p   vdd  pmos_slvt  l=20n  nfin=1
Nk5n2    x5    c4p   k5n   vss  nmos_slvt  l=20n  nfin=1
Nk5n1    k5n   x5b   vss   vss  nmos_slvt  l=20n  nfin=1
No5p     od    x5b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No5n     od    x5b   vss   vss  nmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Stage 2 at 4 Gb/s, launching q[3:0] on the falling edge of clk2g
* ---------------------------------------------------------------------------

* q0, taken from ev on the rising edge of clk2g
Nt6n     ev    c2n   x6    vss  nmos_slvt  l=20n  nfin=2
Nt6p     ev    c2p   x6    vdd  pmos_slvt  l=20n  nfin=2
Nf6p     x6b   x6    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf6n     x6b   x6    vss   vss  nmos_slvt  l=20n  nfin=2
Nk6p1    k6p   x6b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk6p2    x6    c2n   k6p   vdd  pmos_slvt  l=20n  nfin=1
Nk6n2    x6    c2p   k6n   vss  nmos_slvt  l=20n  nfin=1
Nk6n1    k6n   x6b   vss   vss  nmos_slvt  l=20n  nfin=1
No6p     e1    x6b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No6n     e1    x6b   vss   vss  nmos_slvt  l=20n  nfin=2

Nt7n     e1    c2p   x7    vss  nmos_slvt  l=20n  nfin=2
Nt7p     e1    c2n   x7    vdd  pmos_slvt  l=20n  nfin=2
Nf7p     x7b   x7    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf7n     x7b   x7    vss   vss  nmos_slvt  l=20n  nfin=2
Nk7p1    k7p   x7b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk7p2    x7    c2p   k7p   vdd  pmos_slvt  l=20n  nfin=1
Nk7n2    x7    c2n   k7n   vss  nmos_slvt  l=20n  nfin=1
Nk7n1    k7n   x7b   vss   vss  nmos_slvt  l=20n  nfin=1
No7p     e2    x7b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No7n     e2    x7b   vss   vss  nmos_slvt  l=20n  nfin=2

* q0, held to the falling edge
Nt8n     e2    c2n   x8    vss  nmos_slvt  l=20n  nfin=2
Nt8p     e2    c2p   x8    vdd  pmos_slvt  l=20n  nfin=2
Nf8p     x8b   x8    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf8n     x8b   x8    vss   vss  nmos_slvt  l=20n  nfin=2
Nk8p1    k8p   x8b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk8p2    x8    c2n   k8p   vdd  pmos_slvt  l=20n  nfin=1
Nk8n2    x8    c2p   k8n   vss  nmos_slvt  l=20n  nfin=1
Nk8n1    k8n   x8b   vss   vss  nmos_slvt  l=20n  nfin=1
No8p     q0    x8b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No8n     q0    x8b   vss   vss  nmos_slvt  l=20n  nfin=2

* q2, taken from ev on the falling edge of clk2g
Nt9n     ev    c2p   x9    vss  nmos_slvt  l=20n  nfin=2
Nt9p     ev    c2n   x9    vdd  pmos_slvt  l=20n  nfin=2
Nf9p     x9b   x9    vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf9n     x9b   x9    vss   vss  nmos_slvt  l=20n  nfin=2
Nk9p1    k9p   x9b   vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk9p2    x9    c2p   k9p   vdd  pmos_slvt  l=20n  nfin=1
Nk9n2    x9    c2n   k9n   vss  nmos_slvt  l=20n  nfin=1
Nk9n1    k9n   x9b   vss   vss  nmos_slvt  l=20n  nfin=1
No9p     e3    x9b   vdd   vdd  pmos_slvt  l=20n  nfin=2
No9n     e3    x9b   vss   vss  nmos_slvt  l=20n  nfin=2

Nt10n    e3    c2n   x10   vss  nmos_slvt  l=20n  nfin=2
Nt10p    e3    c2p   x10   vdd  pmos_slvt  l=20n  nfin=2
Nf10p    x10b  x10   vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf10n    x10b  x10   vss   vss  nmos_slvt  l=20n  nfin=2
Nk10p1   k10p  x10b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk10p2   x10   c2n   k10p  vdd  pmos_slvt  l=20n  nfin=1
Nk10n2   x10   c2p   k10n  vss  nmos_slvt  l=20n  nfin=1
Nk10n1   k10n  x10b  vss   vss  nmos_slvt  l=20n  nfin=1
No10p    q2    x10b  vdd   vdd  pmos_slvt  l=20n  nfin=2
No10n    q2    x10b  vss   vss  nmos_slvt  l=20n  nfin=2

* q1, taken from od on the rising edge of clk2g
Nt11n    od    c2n   x11   vss  nmos_slvt  l=20n  nfin=2
Nt11p    od    c2p   x11   vdd  pmos_slvt  l=20n  nfin=2
Nf11p    x11b  x11   vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf11n    x11b  x11   vss   vss  nmos_slvt  l=20n  nfin=2
Nk11p1   k11p  x11b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk11p2   x11   c2n   k11p  vdd  pmos_slvt  l=20n  nfin=1
Nk11n2   x11   c2p   k11n  vss  nmos_slvt  l=20n  nfin=1
Nk11n1   k11n  x11b  vss   vss  nmos_slvt  l=20n  nfin=1
No11p    o1    x11b  vdd   vdd  pmos_slvt  l=20n  nfin=2
No11n    o1    x11b  vss   vss  nmos_slvt  l=20n  nfin=2

Nt12n    o1    c2p   x12   vss  nmos_slvt  l=20n  nfin=2
Nt12p    o1    c2n   x12   vdd  pmos_slvt  l=20n  nfin=2
Nf12p    x12b  x12   vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf12n    x12b  x12   vss   vss  nmos_slvt  l=20n  nfin=2
Nk12p1   k12p  x12b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk12p2   x12   c2p   k12p  vdd  pmos_slvt  l=20n  nfin=1
Nk12n2   x12   c2n   k12n  vss  nmos_slvt  l=20n  nfin=1
Nk12n1   k12n  x12b  vss   vss  nmos_slvt  l=20n  nfin=1
No12p    o2    x12b  vdd   vdd  pmos_slvt  l=20n  nfin=2
No12n    o2    x12b  vss   vss  nmos_slvt  l=20n  nfin=2

* q1, held to the falling edge
Nt13n    o2    c2n   x13   vss  nmos_slvt  l=20n  nfin=2
Nt13p    o2    c2p   x13   vdd  pmos_slvt  l=20n  nfin=2
Nf13p    x13b  x13   vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf13n    x13b  x13   vss   vss  nmos_slvt  l=20n  nfin=2
Nk13p1   k13p  x13b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk13p2   x13   c2n   k13p  vdd  pmos_slvt  l=20n  nfin=1
Nk13n2   x13   c2p   k13n  vss  nmos_slvt  l=20n  nfin=1
Nk13n1   k13n  x13b  vss   vss  nmos_slvt  l=20n  nfin=1
No13p    q1    x13b  vdd   vdd  pmos_slvt  l=20n  nfin=2
No13n    q1    x13b  vss   vss  nmos_slvt  l=20n  nfin=2

* q3, taken from od on the falling edge of clk2g
Nt14n    od    c2p   x14   vss  nmos_slvt  l=20n  nfin=2
Nt14p    od    c2n   x14   vdd  pmos_slvt  l=20n  nfin=2
Nf14p    x14b  x14   vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf14n    x14b  x14   vss   vss  nmos_slvt  l=20n  nfin=2
Nk14p1   k14p  x14b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk14p2   x14   c2p   k14p  vdd  pmos_slvt  l=20n  nfin=1
Nk14n2   x14   c2n   k14n  vss  nmos_slvt  l=20n  nfin=1
Nk14n1   k14n  x14b  vss   vss  nmos_slvt  l=20n  nfin=1
No14p    o3    x14b  vdd   vdd  pmos_slvt  l=20n  nfin=2
No14n    o3    x14b  vss   vss  nmos_slvt  l=20n  nfin=2

Nt15n    o3    c2n   x15   vss  nmos_slvt  l=20n  nfin=2
Nt15p    o3    c2p   x15   vdd  pmos_slvt  l=20n  nfin=2
Nf15p    x15b  x15   vdd   vdd  pmos_slvt  l=20n  nfin=2
Nf15n    x15b  x15   vss   vss  nmos_slvt  l=20n  nfin=2
Nk15p1   k15p  x15b  vdd   vdd  pmos_slvt  l=20n  nfin=1
Nk15p2   x15   c2n   k15p  vdd  pmos_slvt  l=20n  nfin=1
Nk15n2   x15   c2p   k15n  vss  nmos_slvt  l=20n  nfin=1
Nk15n1   k15n  x15b  vss   vss  nmos_slvt  l=20n  nfin=1
No15p    q3    x15b  vdd   vdd  pmos_slvt  l=20n  nfin=2
No15n    q3    x15b  vss   vss  nmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_c4n    c4n   vss  {cwire}
Cw_c4p    c4p   vss  {cwire}
Cw_c2n    c2n   vss  {cwire}
Cw_c2p    c2p   vss  {cwire}
Cw_x1     x1    vss  {cwire}
Cw_x1b    x1b   vss  {cwire}
Cw_k1p    k1p   vss  {cwire}
Cw_k1n    k1n   vss  {cwire}
Cw_r1     r1    vss  {cwire}
Cw_x2     x2    vss  {cwire}
Cw_x2b    x2b   vss  {cwire}
Cw_k2p    k2p   vss  {cwire}
Cw_k2n    k2n   vss  {cwire}
Cw_r2     r2    vss  {cwire}
Cw_x3     x3    vss  {cwire}
Cw_x3b    x3b   vss  {cwire}
Cw_k3p    k3p   vss  {cwire}
Cw_k3n    k3n   vss  {cwire}
Cw_ev     ev    vss  {cwire}
Cw_x4     x4    vss  {cwire}
Cw_x4b    x4b   vss  {cwire}
Cw_k4p    k4p   vss  {cwire}
Cw_k4n    k4n   vss  {cwire}
Cw_f1     f1    vss  {cwire}
Cw_x5     x5    vss  {cwire}
Cw_x5b    x5b   vss  {cwire}
Cw_k5p    k5p   vss  {cwire}
Cw_k5n    k5n   vss  {cwire}
Cw_od     od    vss  {cwire}
Cw_x6     x6    vss  {cwire}
Cw_x6b    x6b   vss  {cwire}
Cw_k6p    k6p   vss  {cwire}
Cw_k6n    k6n   vss  {cwire}
Cw_e1     e1    vss  {cwire}
Cw_x7     x7    vss  {cwire}
Cw_x7b    x7b   vss  {cwire}
Cw_k7p    k7p   vss  {cwire}
Cw_k7n    k7n   vss  {cwire}
Cw_e2     e2    vss  {cwire}
Cw_x8     x8    vss  {cwire}
Cw_x8b    x8b   vss  {cwire}
Cw_k8p    k8p   vss  {cwire}
Cw_k8n    k8n   vss  {cwire}
Cw_q0     q0    vss  {cwire}
Cw_x9     x9    vss  {cwire}
Cw_x9b    x9b   vss  {cwire}
Cw_k9p    k9p   vss  {cwire}
Cw_k9n    k9n   vss  {cwire}
Cw_e3     e3    vss  {cwire}
Cw_x10    x10   vss  {cwire}
Cw_x10b   x10b  vss  {cwire}
Cw_k10p   k10p  vss  {cwire}
Cw_k10n   k10n  vss  {cwire}
Cw_q2     q2    vss  {cwire}
Cw_x11    x11   vss  {cwire}
Cw_x11b   x11b  vss  {cwire}
Cw_k11p   k11p  vss  {cwire}
Cw_k11n   k11n  vss  {cwire}
Cw_o1     o1    vss  {cwire}
Cw_x12    x12   vss  {cwire}
Cw_x12b   x12b  vss  {cwire}
Cw_k12p   k12p  vss  {cwire}
Cw_k12n   k12n  vss  {cwire}
Cw_o2     o2    vss  {cwire}
Cw_x13    x13   vss  {cwire}
Cw_x13b   x13b  vss  {cwire}
Cw_k13p   k13p  vss  {cwire}
Cw_k13n   k13n  vss  {cwire}
Cw_q1     q1    vss  {cwire}
Cw_x14    x14   vss  {cwire}
Cw_x14b   x14b  vss  {cwire}
Cw_k14p   k14p  vss  {cwire}
Cw_k14n   k14n  vss  {cwire}
Cw_o3     o3    vss  {cwire}
Cw_x15    x15   vss  {cwire}
Cw_x15b   x15b  vss  {cwire}
Cw_k15p   k15p  vss  {cwire}
Cw_k15n   k15n  vss  {cwire}
Cw_q3     q3    vss  {cwire}

.ends demux
