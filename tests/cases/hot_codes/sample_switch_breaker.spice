* the bottom-plate gate with an ideal breaker on its input side, open while the gate is off,
* so that no channel current flows between the input and a held bottom plate; the top-plate
* switch (lp above 0.3u) keeps its breaker closed and is unchanged
.subckt sample_switch vdd vss a b en enb k=1 lp=0.18u
.model breaker sw vt=0.5 vh=0.05 ron=1e-3 roff=1e15
Bctl ctl vss v = {lp > 0.3u ? 1 : 0} * v(vdd, vss) + {lp > 0.3u ? 0 : 1} * v(en, vss)
Sbreak a ai ctl vss breaker

XMN ai en b vss sg13_lv_nmos w={k*0.5u} l=0.35u ng={max(1,floor(k/8))}
XMP ai enb b vdd sg13_lv_pmos w={k*1u} l={lp} ng={max(1,floor(k/8))}

XDN b enb b vss sg13_lv_nmos w={k*0.25u} l=0.35u ng={max(1,floor(k/16))}
XDP b en b vdd sg13_lv_pmos w={k*0.5u} l={lp} ng={max(1,floor(k/16))}
.ends sample_switch
