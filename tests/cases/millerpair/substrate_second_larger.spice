.subckt miller_pair TOP1 TOP2 BOT1 BOT2
c1 TOP1 BOT1 250f
c2 TOP2 BOT2 250f
ctop1 TOP1 substrate 7f
ctop2 TOP2 substrate 8f
cbot1 BOT1 substrate 5f
cbot2 BOT2 substrate 6f
rsubstrate substrate 0 1m
.ends
