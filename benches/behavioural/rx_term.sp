* ---------------------------------------------------------------------------
* rx_term.sp    behavioural termination stand-in
* ---------------------------------------------------------------------------

.subckt rx_term pad_p pad_n vdd
Rp  pad_p  vdd  {50*rscale}
Rn  pad_n  vdd  {50*rscale}
.ends rx_term
