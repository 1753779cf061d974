.subckt miller_pair TOP1 TOP2 BOT1 BOT2
c1 TOP1 BOT1 250f
c2 TOP2 BOT2 250f
ctops TOP1 TOP2 5f
cbots BOT1 BOT2 4f
ccross12 TOP1 BOT2 1f
ccross21 TOP2 BOT1 0.5f
.ends
