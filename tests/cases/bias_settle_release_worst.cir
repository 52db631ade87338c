* slowest signal is vcm after the pd release
.func settle(te, tau) {(1-exp(-max(time-te,0)/tau))*u(time-te)}
.func span(ta, tb) {u(time-ta)*u(tb-time)}
vdd vdd 0 1.2
vref vref 0 0.9
bbias vdd 0 i = 10u*(settle(1u,20n)*span(0,2.5u) + settle(4u,30n)*span(4u,5.5u) + settle(6.6u,25n)*span(6.6u,8.2u))
bcomparator vdd icmp i = 20u*(settle(1u,30n)*span(0,2.5u) + settle(4u,60n)*span(4u,5.5u) + settle(6.6u,40n)*span(6.6u,8.2u))
vicmp icmp 0 0
bcommon vcm 0 v = 0.75*(settle(1u,40n)*span(0,2.5u) + settle(4u,100n)*span(4u,5.5u) + settle(6.6u,60n)*span(6.6u,8.2u))
rcommon vcm 0 1k
breference vref 0 i = 0.25u*span(2.5u,4u)
