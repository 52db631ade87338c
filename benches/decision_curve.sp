comparator decision time against input, each after a full-scale opposite decision

.include benches/comparator_fixture.spice

.param period=62.5n half=31.25n t0=343.75n
.param vcm=0.75 vbig=0.45 vsmall=1m

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
.csparam vdd_v={vdd}

vref vref_src 0 {vref}
vpd pd_src 0 0
ven en_src 0 {vdd}
vicmp icmp_bias icmp dc 0

* two strobes: a full-scale negative decision, then vsmall positive
vstb stb_src 0 pwl(0 0
+ {t0} 0 {t0 + 0.1n} {vdd} {t0 + half} {vdd} {t0 + half + 0.1n} 0
+ {t0 + period} 0 {t0 + period + 0.1n} {vdd} {t0 + period + half} {vdd} {t0 + period + half + 0.1n} 0)
vsmp smp_src 0 pwl(0 {vdd} {t0 - half} {vdd} {t0 - half + 0.1n} 0)
vinp inp_src 0 pwl(0 {vcm} {t0 - half} {vcm} {t0 - half + 1n} {vcm - vbig}
+ {t0 + half} {vcm - vbig} {t0 + half + 1n} {vcm + vsmall / 2})
vinn inn_src 0 pwl(0 {vcm} {t0 - half} {vcm} {t0 - half + 1n} {vcm + vbig}
+ {t0 + half} {vcm + vbig} {t0 + half + 1n} {vcm - vsmall / 2})

xfix vdd vddc vddp 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp_bias icmp outp outn
+ comparator_fixture

.ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
save xfix.strobe outp
let hv = vdd_v / 2
let inputs = vector(7)
compose inputs values 0.1m 0.3m 1m 3m 10m 30m 100m
let index = 0
while index < length(inputs)
  let vin = inputs[index]
  alterparam vsmall = $&vin
  reset
  tran 10p 460n
  meas tran high find v(outp) at=437.25n
  meas tran tr when v(xfix.strobe)=$&hv rise=2
  meas tran to when v(outp)=$&hv rise=1 from=$&tr
  let mv = vin * 1e3
  if high gt 0.8 * vdd_v
    let ns = (to - tr) * 1e9
    echo "decision_ns_$&index = $&ns"
    echo "input_mv_$&index = $&mv"
  else
    echo "wrong decision at $&mv mV"
  end
  let index = index + 1
end
.endc
.end
