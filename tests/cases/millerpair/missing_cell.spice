.subckt other_cell TOP1 TOP2 BOT1 BOT2
c1 TOP1 BOT1 250f
c2 TOP2 BOT2 250f
.ends
