.subckt pair a b
r1 a m 1k
+ tc1=0
c1 m b 1p
xin m b inner
.ends pair

.subckt inner a b
r1 a b 1k
r2 a b 1k
.ends inner
