.subckt caparray_124 TOP1 TOP2 TOP3 BOT
c1 TOP1 BOT 50f
c2 TOP2 BOT 100.2f
c3 TOP3 BOT 200.6f
.ends
