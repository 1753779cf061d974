.subckt pair_pmos GA GB DA DB S B
cda DA B 44f
cdb DB B 40f
.ends

.subckt pair_nmos GA GB DA DB S B
cda DA B 40f
cdb DB B 44f
.ends
