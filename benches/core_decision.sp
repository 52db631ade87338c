comparator core alone: 0.9 mV decisions after full-scale opposite decisions, phases from the bench

.param period=62.5n half=31.25n t0=31.25n
.param gap=190p width=2n edge=100p
.param vcm=0.75 vbig=0.45 vsmall=0.45m
.param itail=19.5u

vdd vdd 0 {vdd}
.csparam vdd_v={vdd}

* reference current into the core's mirror diode
iref vdd icmp {itail}

* phases of one decision a clock: phi1 falls at the strobe, phi2 follows after the gap and
* phi1 rises again once phi2 has ended
.param p1f='t0'
.param p2r='t0 + gap'
.param p2f='t0 + gap + width'
.param p1r='t0 + gap + width + 0.3n'
vphi1 phi1_src 0 pwl(0 {vdd}
+ {p1f} {vdd} {p1f + edge} 0 {p1r} 0 {p1r + edge} {vdd}
+ {p1f + period} {vdd} {p1f + period + edge} 0 {p1r + period} 0 {p1r + period + edge} {vdd}
+ {p1f + 2*period} {vdd} {p1f + 2*period + edge} 0 {p1r + 2*period} 0 {p1r + 2*period + edge} {vdd}
+ {p1f + 3*period} {vdd} {p1f + 3*period + edge} 0 {p1r + 3*period} 0 {p1r + 3*period + edge} {vdd})
vphi1b phi1b_src 0 pwl(0 0
+ {p1f} 0 {p1f + edge} {vdd} {p1r} {vdd} {p1r + edge} 0
+ {p1f + period} 0 {p1f + period + edge} {vdd} {p1r + period} {vdd} {p1r + period + edge} 0
+ {p1f + 2*period} 0 {p1f + 2*period + edge} {vdd} {p1r + 2*period} {vdd} {p1r + 2*period + edge} 0
+ {p1f + 3*period} 0 {p1f + 3*period + edge} {vdd} {p1r + 3*period} {vdd} {p1r + 3*period + edge} 0)
vphi2 phi2_src 0 pwl(0 0
+ {p2r} 0 {p2r + edge} {vdd} {p2f} {vdd} {p2f + edge} 0
+ {p2r + period} 0 {p2r + period + edge} {vdd} {p2f + period} {vdd} {p2f + period + edge} 0
+ {p2r + 2*period} 0 {p2r + 2*period + edge} {vdd} {p2f + 2*period} {vdd} {p2f + 2*period + edge} 0
+ {p2r + 3*period} 0 {p2r + 3*period + edge} {vdd} {p2f + 3*period} {vdd} {p2f + 3*period + edge} 0)
vphi2b phi2b_src 0 pwl(0 {vdd}
+ {p2r} {vdd} {p2r + edge} 0 {p2f} 0 {p2f + edge} {vdd}
+ {p2r + period} {vdd} {p2r + period + edge} 0 {p2f + period} 0 {p2f + period + edge} {vdd}
+ {p2r + 2*period} {vdd} {p2r + 2*period + edge} 0 {p2f + 2*period} 0 {p2f + 2*period + edge} {vdd}
+ {p2r + 3*period} {vdd} {p2r + 3*period + edge} 0 {p2f + 3*period} 0 {p2f + 3*period + edge} {vdd})
rphi1 phi1_src phi1 50
rphi1b phi1b_src phi1b 50
rphi2 phi2_src phi2 50
rphi2b phi2b_src phi2b 50

* inputs: -full scale, +0.9 mV, +full scale, -0.9 mV, each set half a clock ahead of its decision
vinp inp_src 0 pwl(0 {vcm - vbig}
+ {t0 + half} {vcm - vbig} {t0 + half + 1n} {vcm + vsmall}
+ {t0 + period + half} {vcm + vsmall} {t0 + period + half + 1n} {vcm + vbig}
+ {t0 + 2*period + half} {vcm + vbig} {t0 + 2*period + half + 1n} {vcm - vsmall})
vinn inn_src 0 pwl(0 {vcm + vbig}
+ {t0 + half} {vcm + vbig} {t0 + half + 1n} {vcm - vsmall}
+ {t0 + period + half} {vcm - vsmall} {t0 + period + half + 1n} {vcm - vbig}
+ {t0 + 2*period + half} {vcm - vbig} {t0 + 2*period + half + 1n} {vcm + vsmall})
rinp inp_src inp 200
rinn inn_src inn 200
XCtp inp 0 cap_cmim w=52u l=52u
XCtn inn 0 cap_cmim w=52u l=52u

x1 vdd 0 inp inn icmp phi1 phi1b phi2 phi2b outp outn comparator_core

* each output drives one inverter and about 10 fF
XMlp1 lop outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMln1 lop outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMlp2 lon outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMln2 lon outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
XCop outp 0 cap_cmim w=2.5u l=2.5u
XCon outn 0 cap_cmim w=2.5u l=2.5u

.ic v(x1.qp)=0 v(x1.qn)={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
save phi1b outp outn
tran 10p 250n

let hv = vdd_v / 2
meas tran d0 find v(outp) at=60n
meas tran d1 find v(outp) at=122.5n
meas tran d2 find v(outp) at=185n
meas tran d3 find v(outp) at=247.5n
let ok = (d0 lt 0.2 * vdd_v) and (d1 gt 0.8 * vdd_v) and (d2 gt 0.8 * vdd_v) and (d3 lt 0.2 * vdd_v)

* phi1 edge 50% to outp 50% on the small decisions, outp being the output that the logic reads:
* it rises on the +0.9 mV decision and falls on the -0.9 mV one, where qn charges through the hold PMOS
meas tran te1 when v(phi1b)=$&hv rise=2
meas tran to1 when v(outp)=$&hv rise=1 from=$&te1
meas tran te3 when v(phi1b)=$&hv rise=4
meas tran to3 when v(outp)=$&hv fall=1 from=$&te3
* a failed measure sets no vector and the let that reads it does nothing, so a time stays -1
* unless both of its edges were found
let dec1 = -1
let dec3 = -1
let dec1 = (to1 - te1) * 1e9
let dec3 = (to3 - te3) * 1e9
let worst = dec1
if dec3 gt worst
  let worst = dec3
end
if (dec1 le 0) or (dec3 le 0)
  echo "missing decision edge: $&dec1 $&dec3"
else
  if ok
    echo "decision_ns = $&worst"
    echo "decision_rise_ns = $&dec1"
    echo "decision_fall_ns = $&dec3"
  else
    echo "wrong decision: $&d0 $&d1 $&d2 $&d3"
  end
end
.endc
.end
