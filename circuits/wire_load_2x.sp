* ---------------------------------------------------------------------------
* wire_load_2x.sp    wire loads doubled for the margins run
* ---------------------------------------------------------------------------

.param cwire=0.30f
