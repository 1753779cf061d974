.subckt caparray_124 TOP1 TOP2 TOP3 BOT
c1 TOP1 BOT 50f
c2 TOP2 BOT 100f
c3 TOP3 BOT 200f
csubstrate1 TOP1 substrate 21f
csubstrate2 TOP2 substrate 20f
csubstrate3 TOP3 substrate 19f
csubstrate_bot BOT substrate 30f
rsubstrate substrate 0 1m
.ends
