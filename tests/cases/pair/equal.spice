.subckt pair_pmos GA GB DA DB S B
cda DA S 30f
cdb DB S 30f
cgate_da DA GA 10f
cgate_db DB GB 10f
ccouple DA DB 5f
.ends

.subckt pair_nmos GA GB DA DB S B
cda DA B 40f
cdb DB B 40f
rda DA S 10k
rdb DB S 30k
.ends
