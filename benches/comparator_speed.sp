comparator speed: 0.9 mV decisions after full-scale opposite decisions

.include benches/comparator_fixture.spice

.param period=62.5n half=31.25n
.param t0=343.75n
.param fastmode={fast}
.param ton='fastmode > 0.5 ? 1n : t0 - 312.5n'
.param vcm=0.75 vbig=0.45 vsmall=0.45m

* supplies, split to measure the core alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
.csparam vdd_v={vdd}

* bias with pd low; cmp_en as the logic drives it, rising 312 ns before the first strobe in slow mode.
* ven_ac lifts cmp_en for the small-signal run only, which otherwise sees slow mode's current off
vref vref_src 0 {vref}
vpd pd_src 0 0
ven en_src en_ac pwl(0 {vdd * fastmode} {ton} {vdd * fastmode} {ton + 0.1n} {vdd})
ven_ac en_ac 0 dc 0
.param en_ac='vdd * (1 - fastmode)'
.csparam en_ac={en_ac}
vicmp icmp_bias icmp dc 0

* strobe: rises at the falling clock edge, falls at the next rising edge
vstb stb_src 0 pwl(0 0
+ {t0} 0 {t0 + 0.1n} {vdd} {t0 + half} {vdd} {t0 + half + 0.1n} 0
+ {t0 + period} 0 {t0 + period + 0.1n} {vdd} {t0 + period + half} {vdd} {t0 + period + half + 0.1n} 0
+ {t0 + 2*period} 0 {t0 + 2*period + 0.1n} {vdd} {t0 + 2*period + half} {vdd} {t0 + 2*period + half + 0.1n} 0
+ {t0 + 3*period} 0 {t0 + 3*period + 0.1n} {vdd} {t0 + 3*period + half} {vdd} {t0 + 3*period + half + 0.1n} 0)

* sample falls at the rising edge before the first strobe
vsmp smp_src 0 pwl(0 {vdd} {t0 - half} {vdd} {t0 - half + 0.1n} 0)

* inputs: -full scale, +0.9 mV, +full scale, -0.9 mV, each set at the rising clock edge
vinp inp_src 0 pwl(0 {vcm}
+ {t0 - half} {vcm} {t0 - half + 1n} {vcm - vbig}
+ {t0 + half} {vcm - vbig} {t0 + half + 1n} {vcm + vsmall}
+ {t0 + period + half} {vcm + vsmall} {t0 + period + half + 1n} {vcm + vbig}
+ {t0 + 2*period + half} {vcm + vbig} {t0 + 2*period + half + 1n} {vcm - vsmall})
vinn inn_src 0 pwl(0 {vcm}
+ {t0 - half} {vcm} {t0 - half + 1n} {vcm + vbig}
+ {t0 + half} {vcm + vbig} {t0 + half + 1n} {vcm - vsmall}
+ {t0 + period + half} {vcm - vsmall} {t0 + period + half + 1n} {vcm - vbig}
+ {t0 + 2*period + half} {vcm - vbig} {t0 + 2*period + half + 1n} {vcm + vsmall})

xfix vdd vddc vddp 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp_bias icmp outp outn
+ comparator_fixture

* differential probe current into the storage nodes, for the track conductance
iprobe xfix.x1.sn xfix.x1.sp dc 0 ac 1

.ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save xfix.strobe outp outn xfix.phi1 xfix.phi2 xfix.phi1b xfix.samp_top xfix.samp_bot xfix.samp_botb xfix.x1.sp xfix.x1.sn xfix.x1.lp xfix.x1.ln xfix.x1.qp xfix.x1.qn i(vddc) i(vddp) i(vicmp)

* track conductance and tau+ from the small-signal impedance in the track state;
* slow mode starts with the current off, so the small-signal run adds it here
alter ven_ac dc = $&en_ac
ac dec 1 1meg 1g
let zd = v(xfix.x1.sp) - v(xfix.x1.sn)
let gdiff = 2 * real(1 / zd[0])
let cnode = 2 * imag(1 / zd[3]) / (2 * pi * 1e9)
let tauplus = cnode / gdiff
set track_g = $&gdiff
set tau_plus = $&tauplus

alter ven_ac dc = 0
tran 10p 570n

* decisions, each read just before the strobe falls
let hv = vdd_v / 2
let h10 = vdd_v * 0.1
let h90 = vdd_v * 0.9
meas tran d0 find v(outp) at=374.75n
meas tran d1 find v(outp) at=437.25n
meas tran d2 find v(outp) at=499.75n
meas tran d3 find v(outp) at=562.25n
let ok = (d0 lt 0.2 * vdd_v) and (d1 gt 0.8 * vdd_v) and (d2 gt 0.8 * vdd_v) and (d3 lt 0.2 * vdd_v)

* strobe 50% to outp 50% on the small decisions, outp being the output that the logic reads:
* it rises on the +0.9 mV decision and falls on the -0.9 mV one, where qn charges through the hold PMOS
meas tran tr1 when v(xfix.strobe)=$&hv rise=2
meas tran to1 when v(outp)=$&hv rise=1 from=$&tr1
meas tran tr3 when v(xfix.strobe)=$&hv rise=4
meas tran to3 when v(outp)=$&hv fall=1 from=$&tr3

* tau- from the growth of the storage-node difference on the +0.9 mV decision
let vds = v(xfix.x1.sn) - v(xfix.x1.sp)
meas tran tg1 when vds=5m rise=1 from=$&tr1
meas tran tg2 when vds=50m rise=1 from=$&tr1

* storage-node common mode and phases
meas tran vcmnode find v(xfix.x1.sp) at=405n
meas tran vcmnode2 find v(xfix.x1.sn) at=405n
meas tran tp1 when v(xfix.phi1b)=$&hv rise=2
meas tran tp2 when v(xfix.phi2)=$&hv rise=2
meas tran tp2f when v(xfix.phi2)=$&hv fall=2
meas tran tb90 when v(xfix.phi1b)=$&h90 rise=2
meas tran tp10 when v(xfix.phi2)=$&h10 rise=2
meas tran tst when v(xfix.samp_top)=$&hv fall=1
meas tran tsb when v(xfix.samp_bot)=$&hv fall=1
meas tran tsb90 when v(xfix.samp_bot)=$&h90 fall=1
meas tran tsb10 when v(xfix.samp_bot)=$&h10 fall=1
meas tran tsbb10 when v(xfix.samp_botb)=$&h10 rise=1
meas tran tsbb90 when v(xfix.samp_botb)=$&h90 rise=1
meas tran icore avg i(vddc) from=406.25n to=468.75n
meas tran iphase avg i(vddp) from=406.25n to=468.75n
meas tran iref avg i(vicmp) from=406.25n to=468.75n

* a failed measure sets no vector and the let that reads it does nothing, so a time stays -1
* unless both of its edges were found
let dec1 = -1
let dec3 = -1
let dec1 = (to1 - tr1) * 1e9
let dec3 = (to3 - tr3) * 1e9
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
let node_cm = (vcmnode + vcmnode2) / 2
let tau_minus = (tg2 - tg1) / ln(10) * 1e12
let gap = (tp2 - tp1) * 1e12
let width = (tp2f - tp2) * 1e9
let nonoverlap = (tp10 - tb90) * 1e12
let bottom = (tsb - tst) * 1e9
let bottom_fall = (tsb10 - tsb90) * 1e12
let bottomb_rise = (tsbb90 - tsbb10) * 1e12
let core = (iref - icore) * 1e6
let reference = iref * 1e6
let phase = -iphase * 1e6
echo "node_cm_v = $&node_cm"
let track_g = $track_g * 1e6
echo "track_g_us = $&track_g"
let tau_plus = $tau_plus * 1e12
echo "tau_plus_ps = $&tau_plus"
echo "tau_minus_ps = $&tau_minus"
echo "gap_ps = $&gap"
echo "phi2_ns = $&width"
echo "nonoverlap_ps = $&nonoverlap"
echo "bottom_delay_ns = $&bottom"
echo "bottom_fall_ps = $&bottom_fall"
echo "bottomb_rise_ps = $&bottomb_rise"
echo "core_ua = $&core"
echo "icmp_ua = $&reference"
echo "phase_ua = $&phase"
.endc
.end
