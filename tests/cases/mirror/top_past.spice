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
gout1 OUT1 S OUT1 S 0.33667u
.ends
