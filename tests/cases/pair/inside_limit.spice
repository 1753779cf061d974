.subckt pair_pmos GA GB DA DB S B
cda DA S 40.3818f
cdb DB S 40f
.ends

.subckt pair_nmos GA GB DA DB S B
cda DA S 40f
cdb DB S 40.3818f
.ends
