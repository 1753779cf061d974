.subckt miller_pair TOP1 TOP2 BOT1 BOT2
c2 TOP2 BOT2 250f
cstub TOP1 BOT1 20f
.ends
