.subckt pair_pmos GA GB DA DB S B
ba S DA i = 100u*(v(S, GA) - 0.4)
rshort S DB 1
.ends
