* ucpathage test deck, resistor divider
* ---------------------------------------------------------------------------
* divider.sp    operating point and a short transient of a 3k and 6k divider
* ---------------------------------------------------------------------------

V1 top 0 dc 1.8
R1 top mid 3k
R2 mid 0 6k
C1 mid 0 10f

.control
set wr_singlescale
set wr_vecnames
op
let mid = v(mid)
print mid
tran 10p 200p
wrdata divider.dat v(top) v(mid)
.endc
.end
