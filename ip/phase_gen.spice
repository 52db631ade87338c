.subckt phase_gen vdd vss strobe sample phi1 phi1b phi2 phi2b samp_top samp_topb samp_bot samp_botb

* strobe input
XMs1p s1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMs1n s1 strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* phi1b = nand(not strobe, phi2b): the load switch opens on the strobe and closes only after phi2 ends
XMa1p phi1b s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMa2p phi1b phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa1n phi1b s1 na vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa2n na phi2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* phi1 doubles as the gap ahead of phi2, about 1.1 tau- at every corner; a longer gap
* only widened the upset window
XMb1p phi1 phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb1n phi1 phi1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* pulse end: dl is the strobe inverted through a long-channel delay, for phi2 of 2.0 ns at tt
* and 1.4 ns at ff_cold, past the 0.9 mV write at each corner
XMd1p d1 s1 vdd vdd sg13_lv_pmos w=0.3u l=1.7u ng=1
XMd1n d1 s1 vss vss sg13_lv_nmos w=0.15u l=1.7u ng=1
XMd2p dl d1 vdd vdd sg13_lv_pmos w=0.3u l=1.7u ng=1
XMd2n dl d1 vss vss sg13_lv_nmos w=0.15u l=1.7u ng=1

* phi2 = nor(phi1, open), open = nand(strobe, dl), held low while the strobe is low
XMx1p open strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMx2p open dl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMx1n open strobe nopen vss sg13_lv_nmos w=1u l=0.13u ng=1
XMx2n nopen dl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMc1p nphi2 phi1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMc2p phi2 open nphi2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMc1n phi2 phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMc2n phi2 open vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMe1p phi2b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMe1n phi2b phi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* top-plate edge
XMt1p samp_topb sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMt1n samp_topb sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMt2p samp_top samp_topb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMt2n samp_top samp_topb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bottom-plate edge: f1 = nand(delayed samp_topb, samp_topb), so samp_bot falls about 1 ns
* after samp_top and rises with it
XMy1p y1 samp_top vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
XMy1n y1 samp_top vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1
XMf1p f1 y1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMf2p f1 samp_topb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMf1n f1 y1 nf vss sg13_lv_nmos w=12u l=0.13u ng=3
XMf2n nf samp_topb vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XMg1p f2 f1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMg1n f2 f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* the opening edges (samp_bot falling, samp_botb rising) get the strength; the closing
* edges only need to finish well inside the 312 ns sampling phase
XMh1p samp_botb f1 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XMh1n samp_botb f1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMh2p samp_bot f2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMh2n samp_bot f2 vss vss sg13_lv_nmos w=20u l=0.13u ng=5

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
