* ---------------------------------------------------------------------------
* slicer.sp    behavioural clocked comparator stand-in
* ---------------------------------------------------------------------------

.subckt slicer inp inn refp refn clk q qb vdd vss
Bcmp  cmp  0  V = 0.35 + 0.35 * tanh(1e4 * (V(inp) - V(inn) - V(refp) + V(refn)))
Aadc  [cmp clk]  [dcmp dclk]  bhv_adc
Aff   dcmp dclk NULL NULL dq dqb  bhv_dff
Adac  [dq dqb]  [q qb]  bhv_dac
.ends slicer
