.subckt comparator_core vdd vss inp inn icmp phi1 phi1b phi2 phi2b outp outn

* tail mirror, 7.5:1 from icmp, the most that keeps core and reference within 170 uA at tt.
* l=1u for output resistance at 0.25 V of headroom
XMb icmp icmp vss vss sg13_lv_nmos w=4u l=1u ng=2
XMt tail icmp vss vss sg13_lv_nmos w=30u l=1u ng=15

* 1 pF on icmp, so a 0.1 pC hit moves it by 0.1 V and the tail keeps running.
* it sits in the core, not the bias, so it returns to the tail's own vss with no route to the tail gate
XCicmp icmp vss cap_cmim w=25.5u l=25.5u

* input pair near weak inversion: its gm divides every load's mismatch, which the kit's
* 2 nm length spread on the 0.13 um loads makes the largest term at ff and 105 C
XM1 sp inp tail vss sg13_lv_nmos w=24u l=0.5u ng=8
XM2 sn inn tail vss sg13_lv_nmos w=24u l=0.5u ng=8

* switched diode load, near three times the cross pair for a track conductance near 0.5 mS.
* the switch is wide because any drop across it hands the track current to the cross pair
XMs vsw phi1b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMd1 sp sp vsw vdd sg13_lv_pmos w=15u l=0.13u ng=2
XMd2 sn sn vsw vdd sg13_lv_pmos w=15u l=0.13u ng=2

* cross-coupled load, wide enough to carry the whole tail with the input pair saturated.
* l=0.16u halves the share of the kit's length spread at the cost of about 10 ps of tau+,
* and two fingers on one drain keep the storage nodes light
XMx1 sp sn vdd vdd sg13_lv_pmos w=6u l=0.16u ng=2
XMx2 sn sp vdd vdd sg13_lv_pmos w=6u l=0.16u ng=2

* second latch: pmos inputs suit the preamp's low common mode, and the series
* inputs leave a decided latch alone whatever the preamp does afterwards.
* inputs and enable are wide so the latch is immune soon after phi2 rises, which ends
* the upset window at ss with 12 uA of reference
XMt2a t2 phi2b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
XMip ap sp t2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMin an sn t2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcp lp ln ap vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcn ln lp an vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMnp lp ln vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnn ln lp vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* second latch reset while phi2 is low, wide enough to clear a hit before phi2 rises
XMrp lp phi2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrn ln phi2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrap ap phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMran an phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* sr latch, written only while phi2 is high; the write stack outruns the 1u hold pmos
XMwp qn lp wp vss sg13_lv_nmos w=3u l=0.13u ng=1
XMwpe wp phi2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMwn qp ln wn vss sg13_lv_nmos w=3u l=0.13u ng=1
XMwne wn phi2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMhp1 qp qn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhn1 qp qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhp2 qn qp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhn2 qn qp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* hold capacitance for a critical charge above 0.1 pC
XCqp qp vss cap_cmim w=6u l=6u
XCqn qn vss cap_cmim w=6u l=6u

* output buffers for one inverter and 10 fF
XMop outp qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMon outp qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnp2 outn qp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMnn2 outn qp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_core
