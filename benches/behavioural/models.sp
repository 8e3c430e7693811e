* ---------------------------------------------------------------------------
* models.sp    XSPICE models shared by the behavioural stand-ins
* ---------------------------------------------------------------------------

* Delays are set to a picosecond because the XSPICE default of 1 ns would
* swallow whole unit intervals.
.model bhv_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=4p t_fall=4p)
.model bhv_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bhv_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=1p fall_delay=1p)
.model bhv_or d_or(rise_delay=1p fall_delay=1p)
