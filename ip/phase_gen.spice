.subckt phase_gen vdd vss strobe sample phi1 phi1b phi2 phi2b samp_top samp_topb samp_bot samp_botb

* strobe input buffer
XMs1p s1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs1n s1 strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs2p s2 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMs2n s2 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phi1 = nor(strobe, phi2), so phi1 rises only after phi2 has fallen.
* phi1b drives the 32 um load switch, hence the wider gate and inverter
XMa1p na s2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMa2p phi1 phi2 na vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMa1n phi1 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa2n phi1 phi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb1p phi1b phi1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMb1n phi1b phi1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* gap delay after phi1 falls, about two latch time constants at ss
XMg1p g1 phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg1n g1 phi1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMg2p g2 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg2n g2 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pulse length, a long-channel chain from the strobe: 2.2 ns at tt, 1.5 ns at ff_cold
XMd1p d1 s2 vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1
XMd1n d1 s2 vss vss sg13_lv_nmos w=0.15u l=1.2u ng=1
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=1.2u ng=1
XMd3p d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1
XMd3n d3 d2 vss vss sg13_lv_nmos w=0.15u l=1.2u ng=1
XMd4p d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1
XMd4n d4 d3 vss vss sg13_lv_nmos w=0.15u l=1.2u ng=1
XMd5p pend d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd5n pend d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* phi2b = nand(gap-delayed phi1b, strobe, not pulse end)
XMc1p phi2b g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMc2p phi2b s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMc3p phi2b pend vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMc1n phi2b g2 nc1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc2n nc1 s2 nc2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc3n nc2 pend vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMe1p phi2 phi2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMe1n phi2 phi2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* top-plate sampling edge
XMx1p x1 sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMx1n x1 sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMx2p x2 x1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMx2n x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMt1p samp_top x1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMt1n samp_top x1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMt2p samp_topb x2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMt2n samp_topb x2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* bottom-plate edge, held on about 1 ns after sample falls by a long-channel delay
XMy1p y1 x2 vdd vdd sg13_lv_pmos w=0.3u l=0.8u ng=1
XMy1n y1 x2 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1
XMy2p y2 y1 vdd vdd sg13_lv_pmos w=0.3u l=0.8u ng=1
XMy2n y2 y1 vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1
XMo1p no x2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMo2p nb y2 no vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMo1n nb x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMo2n nb y2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* taper into the 1 pF bottom-plate loads, edges under 0.5 ns
XMf1p f1 nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMf1n f1 nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMf2p f2 f1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMf2n f2 f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMf3p samp_botb f1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMf3n samp_botb f1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMf4p samp_bot f2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMf4n samp_bot f2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* estimated wire loads
XCw1 phi1 vss cparasitic c=3f
XCw2 phi1b vss cparasitic c=5f
XCw3 phi2 vss cparasitic c=5f
XCw4 phi2b vss cparasitic c=5f
XCw5 samp_top vss cparasitic c=10f
XCw6 samp_topb vss cparasitic c=10f
XCw7 samp_bot vss cparasitic c=20f
XCw8 samp_botb vss cparasitic c=20f
.ends phase_gen
