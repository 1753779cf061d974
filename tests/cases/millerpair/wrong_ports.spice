.subckt miller_pair TOP1 TOP2 BOT
c1 TOP1 BOT 250f
c2 TOP2 BOT 250f
.ends
