.subckt caparray_124 TOP1 TOP2 TOP3 BOT
c1 TOP1 BOT 50f
c2 TOP2 BOT 100f
c3 TOP3 BOT 200f
ctop12 TOP1 TOP2 5f
ctop13 TOP1 TOP3 3f
ctop23 TOP2 TOP3 4f
.ends
