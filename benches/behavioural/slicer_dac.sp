* ---------------------------------------------------------------------------
* slicer_dac.sp    behavioural threshold and trim DAC stand-in
* ---------------------------------------------------------------------------

.subckt slicer_dac thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 trim5 trim4 trim3 trim2 trim1 trim0 cm refp refn vdd vss

* Threshold 3.5 mV and trim 3 mV a code
Bthr   vthr  0  V = 3.5m * (-128*u(V(thr7)-0.35) + 64*u(V(thr6)-0.35) + 32*u(V(thr5)-0.35) + 16*u(V(thr4)-0.35) + 8*u(V(thr3)-0.35) + 4*u(V(thr2)-0.35) + 2*u(V(thr1)-0.35) + 1*u(V(thr0)-0.35))
+ + 3m * (-32*u(V(trim5)-0.35) + 16*u(V(trim4)-0.35) + 8*u(V(trim3)-0.35) + 4*u(V(trim2)-0.35) + 2*u(V(trim1)-0.35) + 1*u(V(trim0)-0.35))
Brefp  refp  0  V = V(cm) + V(vthr) / 2
Brefn  refn  0  V = V(cm) - V(vthr) / 2
.ends slicer_dac
