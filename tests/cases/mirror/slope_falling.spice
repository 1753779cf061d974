.subckt mirror_nmos IN OUT1 OUT2 S B
vsense IN sense 0
rin sense S 20k
fout1 OUT1 S vsense 1
fout2 OUT2 S vsense 4
gout2 OUT2 S OUT2 S -1u
.ends

.subckt cascode_mirror_nmos IN OUT1 BC S B
vsense IN sense 0
rin sense S 20k
rbias BC S 1meg
fout1 OUT1 S vsense 2
.ends
