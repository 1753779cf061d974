.subckt pair_pmos GA GB DA DB S B
XMA DA GA S B sg13_lv_pmos w=4.0u l=1u ng=2 m=1
XMB DB GB S B sg13_lv_pmos w=4.0u l=1u ng=2 m=1
.ends pair_pmos
