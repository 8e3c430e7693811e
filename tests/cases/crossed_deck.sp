crossed-corner test deck
Rsrc  cm  0  {10k*rscale}
.control
let cap = 2f*cscale
.endc
.end
