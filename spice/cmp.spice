* weirboost comparator core

.subckt cmp inp inn clk t0 t1 t2 t3 t4 done below fire vdd vss
xsa inp inn clk xp xn outp outn vdd vss sa
xtrim xp xn t0 t1 t2 t3 t4 done vdd vss trim
* set on a low OUTP, which means INP below INN; FIRE is the decision of the present edge
xlatch outp outn below belown fire vdd vss latch
.ends
