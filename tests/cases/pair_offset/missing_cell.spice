.subckt pair_nmos GA GB DA DB S B
ba DA S i = 100u*(v(GA, S) - 0.4)
bb DB S i = 100u*(v(GB, S) - 0.4)
.ends
