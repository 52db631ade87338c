hits for the plate analysis, with a triangular hit of 0.1 pC
.subckt hit node sink t0=1
ihit node sink pwl(0 0 {t0} 0 {t0+100p} 1m
+ {t0+200p} 0)
.ends hit
xhit2 xfix.xadc.top_p 0 hit t0=2.155u
xhit7 vdd xfix.xadc.top_p hit t0=7.315u
xhit10 xfix.xadc.vcm 0 hit t0=10305n
.end
