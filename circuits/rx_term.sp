* ---------------------------------------------------------------------------
* rx_term.sp    centre-tapped 50 ohm input termination
* ---------------------------------------------------------------------------

.subckt rx_term pad_p pad_n vdd

* Termination to the supply
Rp    pad_p  vdd  {50*rscale}
Rn    pad_n  vdd  {50*rscale}

* Wire loads
* The wire loads return to vdd because the cell has no ground pin. For AC
* the two rails are the same node.
Cw_p  pad_p  vdd  {cwire}
Cw_n  pad_n  vdd  {cwire}

.ends rx_term
