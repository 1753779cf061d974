.subckt mirror_nmos IN OUT1 OUT2 S B
vsense IN sense 0
rin sense S 20k
fout1 OUT1 S vsense 1
fout2 OUT2 S vsense 4
.ends

.subckt cascode_mirror_nmos IN OUT1 BC S B
vsense IN sense 0
rin sense S 20k
rbias BC S 1meg
fout1 OUT1 S vsense 2
bknee OUT1 S i=-4e-5*max(0, 0.315 - v(OUT1, S))
bdip OUT1 S i=-2e-6*max(0, 1 - abs(v(OUT1, S) - 0.8)/0.01)
.ends
