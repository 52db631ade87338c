* b carries the dummies: the bottom plate, or vcm for the top-plate switch, whose floating plate
* must not feed a dummy's gate leakage
.subckt sample_switch vdd vss a b en enb k=1 lp=0.18u

* main gate
* l=0.35u and 0.18u sit past the short-channel threshold rise, so the gate still conducts near mid-range at 1.08 V and -40 C
* pmos twice the nmos width to flatten ron over 0 to 0.9 V
* lp lengthens the pmos of the top-plate switch, which leaks from a plate near vdd when off
XMN a en b vss sg13_lv_nmos w={k*0.5u} l=0.35u ng={max(1,floor(k/8))}
XMP a enb b vdd sg13_lv_pmos w={k*1u} l={lp} ng={max(1,floor(k/8))}

* half-size dummies
XDN b enb b vss sg13_lv_nmos w={k*0.25u} l=0.35u ng={max(1,floor(k/16))}
XDP b en b vdd sg13_lv_pmos w={k*0.5u} l={lp} ng={max(1,floor(k/16))}
.ends sample_switch
