a hit of twice the bench's charge
.subckt hit node sink t0=1
ihit node sink pwl(0 0 {t0} 0 {t0+100p} 2m {t0+200p} 0)
.ends hit
xhit2 xfix.xadc.top_p 0 hit t0=2.155u
.end
