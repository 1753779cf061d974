.subckt caparray_421 TOP1 TOP2 TOP3 BOT
c1 TOP1 BOT 200f
c2 TOP2 BOT 100f
c3 TOP3 BOT 50f
.ends
