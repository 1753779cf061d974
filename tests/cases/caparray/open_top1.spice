.subckt caparray_124 TOP1 TOP2 TOP3 BOT
c2 TOP2 BOT 100f
c3 TOP3 BOT 200f
.ends
