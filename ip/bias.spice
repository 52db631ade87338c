.subckt bias vdd vss pd cmp_en vref icmp vcm
* The cold-branch loop and the beta multiplier's loop are closed here, outside the devices, so that
* a testbench can open either one at a single gate without a copy of the circuit.
xloops vdd vss pd cmp_en vref icmp vcm vb vb pbias pbias bias_open
.ends

.subckt bias_open vdd vss pd cmp_en vref icmp vcm vb vb_gate pbias pbias_gate

* pd and cmp_en buffers
XMpd1n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd1p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpd2n pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd2p pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMen1n enb cmp_en nand vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen2n nand pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen1p enb cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMen2p enb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMen3n en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen3p en enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* beta multiplier, k = 4
XM1 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ 16 um2 keeps the icmp sigma near 4%
XM2a pbias nbias nres vss sg13_lv_nmos w=4u l=4u ng=1
XM2b pbias nbias nres vss sg13_lv_nmos w=4u l=4u ng=1
XM2c pbias nbias nres vss sg13_lv_nmos w=4u l=4u ng=1
XM2d pbias nbias nres vss sg13_lv_nmos w=4u l=4u ng=1
XR1 nres vss vss rppd w=0.5u l=47u b=0 $ 24 kohm sets 4 uA a branch at tt
XM3 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ vsg 0.56 V at ss_cold, so the output stays saturated up to icmp = 0.65 V
XM4 nbias pbias_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* start-up
XMs1 kick pdi vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, 0.3 uA at tt once running
XMs2 kick nbias vss vss sg13_lv_nmos w=1u l=1u ng=1
XMs3 pbias kick vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* cold branch
* xmv2 holds the vgs of xmv1 across two units of xr1. That current rises in the cold, where the
* constant-gm current falls by 41%, so their sum in pmirror stays within 10% of tt at ss_cold.
XMv4 vb pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMv1 vb va vss vss sg13_lv_nmos w=14u l=2u ng=1 $ near weak inversion, where vgs rises most in the cold
XMv2 pmirror vb_gate va vss sg13_lv_nmos w=10u l=1u ng=1
XRv1 va rv vss rppd w=0.5u l=47u b=0
XRv2 rv vss vss rppd w=0.5u l=47u b=0
XCv vb vss cap_cmim w=10u l=10u $ dominant pole of the xmv1-xmv2 loop, well below the pole at va

* power-down clamps
XMc1 pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMc2 nbias pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMc3 kick pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc5 vb pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* comparator reference, 2.5 times the sum of xm6 and the cold branch
* The outputs have their own diode, whose current is steered to vdd while cmp_en is low, so they go
* from cut-off straight to saturation. A series switch let them fall into triode, and their channel
* charge kicked the core at turn-on.
XM6 steer nbias vss vss sg13_lv_nmos w=4u l=4u ng=1
XMsa pmirror en steer vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsb steer en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM7a pmirror pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XM7b pmirror pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMc4 pmirror en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM5a icmp pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ repeated units of xm7a for the ratio
XM5b icmp pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XM5c icmp pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XM5d icmp pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XM5e icmp pmirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1

XMoff icmp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* vcm divider, 1:5 in equal units
XRt1 vref vcm vss rppd w=0.5u l=29u b=0 $ 15 kohm unit, 90 kohm and 10 uA in all
XRb1 vcm rb1 vss rppd w=0.5u l=29u b=0
XRb2 rb1 rb2 vss rppd w=0.5u l=29u b=0
XRb3 rb2 rb3 vss rppd w=0.5u l=29u b=0
XRb4 rb3 rb4 vss rppd w=0.5u l=29u b=0
XRb5 rb4 rbot vss rppd w=0.5u l=29u b=0
XMbot rbot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ at the vss end, where its resistance barely moves the ratio
XCdec vcm vss cap_cmim w=36u l=36u $ 2 pF; with the 8 pF of top plates vcm still settles inside 0.6 us at every corner

* wire loads
XCw1 pbias vss cparasitic c=5f
XCw2 nbias vss cparasitic c=5f
XCw3 icmp vss cparasitic c=10f
XCw4 vcm vss cparasitic c=10f
XCw5 kick vss cparasitic c=2f
XCw6 pmirror vss cparasitic c=5f
XCw7 va vss cparasitic c=3f
.ends
