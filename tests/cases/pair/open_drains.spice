.subckt pair_pmos GA GB DA DB S B
rgate GA S 1meg
.ends

.subckt pair_nmos GA GB DA DB S B
rgate GA S 1meg
.ends
