* plus is the top plate (toward the comparator), minus the driven bottom plate

* unit with its plate loads
* top strip in topmetal1 over the metal5 enclosure ring adds 0.2f to its own unit
* top to vss 0.03f a unit (strip over the 0.21 um metal5 gaps)
* bottom to vss 0.25f a unit (metal5 plate, metal4 link to the group)
.subckt cdac_unit vss top bot
XC top bot cap_cmim w=1.14u l=1.14u
XCring top bot cparasitic c=0.2f
XCtop top vss cparasitic c=0.03f
XCbot bot vss cparasitic c=0.25f
.ends cdac_unit

* binary groups
.subckt cdac_2 vss top bot
X1 vss top bot cdac_unit
X2 vss top bot cdac_unit
.ends cdac_2

.subckt cdac_4 vss top bot
X1 vss top bot cdac_2
X2 vss top bot cdac_2
.ends cdac_4

.subckt cdac_8 vss top bot
X1 vss top bot cdac_4
X2 vss top bot cdac_4
.ends cdac_8

.subckt cdac_16 vss top bot
X1 vss top bot cdac_8
X2 vss top bot cdac_8
.ends cdac_16

.subckt cdac_32 vss top bot
X1 vss top bot cdac_16
X2 vss top bot cdac_16
.ends cdac_32

.subckt cdac_64 vss top bot
X1 vss top bot cdac_32
X2 vss top bot cdac_32
.ends cdac_64

.subckt cdac_128 vss top bot
X1 vss top bot cdac_64
X2 vss top bot cdac_64
.ends cdac_128

.subckt cdac_256 vss top bot
X1 vss top bot cdac_128
X2 vss top bot cdac_128
.ends cdac_256

.subckt cdac_512 vss top bot
X1 vss top bot cdac_256
X2 vss top bot cdac_256
.ends cdac_512

.subckt cdac vdd vss top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10

* array
X0 vss top bot0 cdac_unit
X1 vss top bot1 cdac_2
X2 vss top bot2 cdac_4
X3 vss top bot3 cdac_8
X4 vss top bot4 cdac_16
X5 vss top bot5 cdac_32
X6 vss top bot6 cdac_64
X7 vss top bot7 cdac_128
X8 vss top bot8 cdac_256
X9 vss top bot9 cdac_512
X10 vss top bot10 cdac_unit

* trunks
* about 60 um of metal3 from each group to its switch, 60 um of topmetal1 to the comparator
XCw0 bot0 vss cparasitic c=4f
XCw1 bot1 vss cparasitic c=4f
XCw2 bot2 vss cparasitic c=4f
XCw3 bot3 vss cparasitic c=4f
XCw4 bot4 vss cparasitic c=4f
XCw5 bot5 vss cparasitic c=4f
XCw6 bot6 vss cparasitic c=4f
XCw7 bot7 vss cparasitic c=4f
XCw8 bot8 vss cparasitic c=4f
XCw9 bot9 vss cparasitic c=4f
XCw10 bot10 vss cparasitic c=4f
XCwtop top vss cparasitic c=5f

* attenuation, 1.6 pF against the 2.4 pF array (a near 0.58)
* The first trial then lifts the high plate only to about 1.01 V, 70 mV below a 1.08 V supply. The
* size is set by the hold at ff and 105 C, where the off top switch and the comparator gate drain
* the high plate. A 1 pF size keeps the plate inside the rails but loses twice the charge.
XCatt top vss cap_cmim w=33u l=33u
.ends cdac
