.subckt pair_pmos GA GB DA DB S B
cda DA S 40f
cdb DB S 40f
.ends
