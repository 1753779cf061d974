.subckt pair_pmos GA GB DA DB S B
ba S DA i = 100u*(v(S, GA) - 0.40151)
bb S DB i = 100u*(v(S, GB) - 0.4)
.ends
