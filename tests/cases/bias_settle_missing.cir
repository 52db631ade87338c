* the icmp ammeter is missing
.func settle(te, tau) {(1-exp(-max(time-te,0)/tau))*u(time-te)}
.func span(ta, tb) {u(time-ta)*u(tb-time)}
.csparam vdd_v=1.2
.csparam vref_v=0.9
vdd vdd 0 1.2
vddc vddc 0 1.2
vref vref 0 0.9
vpd pd 0 0
ven cmp_en 0 0
bbias vdd 0 i = (10u*(settle(1u,20n)*span(0,2.5u) + settle(4u,30n)*span(4u,5.5u) + settle(6.6u,25n)*span(6.6u,8.2u)))*(1 - v(cmp_en)/1.2)
bcomparator vdd 0 i = (20u*(settle(1u,30n)*span(0,2.5u) + settle(4u,60n)*span(4u,5.5u) + settle(6.6u,40n)*span(6.6u,8.2u)))*(1 - v(cmp_en)/1.2) + (15u + 0.1u*(temper + 40))*v(cmp_en)/1.2
btail vddc 0 i = (100u*(settle(1u,25n)*span(0,2.5u) + settle(4u,50n)*span(4u,5.5u) + settle(6.6u,30n)*span(6.6u,8.2u)))*(1 - v(cmp_en)/1.2)
bcommon vcm 0 v = 0.75*(settle(1u,40n)*span(0,2.5u) + settle(4u,100n)*span(4u,5.5u) + settle(6.6u,60n)*span(6.6u,8.2u))
rcommon vcm 0 1k
breference vref 0 i = 0.25u*span(2.5u,4u)
