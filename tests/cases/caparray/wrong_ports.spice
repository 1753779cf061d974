.subckt caparray_124 TOP1 TOP2 BOT
c1 TOP1 BOT 50f
c2 TOP2 BOT 100f
.ends
