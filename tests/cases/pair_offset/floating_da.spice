.subckt pair_pmos GA GB DA DB S B
bb S DB i = 100u*(v(S, GB) - 0.4)
.ends
