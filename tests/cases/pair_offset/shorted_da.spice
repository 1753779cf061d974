.subckt pair_pmos GA GB DA DB S B
rshort S DA 1
bb S DB i = 100u*(v(S, GB) - 0.4)
.ends
