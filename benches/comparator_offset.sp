comparator offset: bisection of a dc input for the decision flip

.include benches/comparator_fixture.spice

.param vcm=0.75 vd=0
.param fastmode={fast}
.param t_strobe='fastmode > 0.5 ? 2n : 314.5n'
.param ton=2n
.param t_read='t_strobe + 4n'
.csparam t_read={t_read}

vdd vdd 0 {vdd}

* bias with pd low; cmp_en as the logic drives it, rising 312 ns before the strobe in slow mode
vref vref_src 0 {vref}
vpd pd_src 0 0
ven en_src 0 pwl(0 {vdd * fastmode} {ton} {vdd * fastmode} {ton + 0.1n} {vdd})
vstb stb_src 0 pwl(0 0 {t_strobe} 0 {t_strobe + 0.1n} {vdd})
vsmp smp_src 0 0

vinp inp_src 0 {vcm + vd / 2}
vinn inn_src 0 {vcm - vd / 2}

xfix vdd vdd vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp icmp outp outn comparator_fixture

.ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save xfix.x1.qp xfix.x1.qn
let low = -40m
let high = 40m
let failed = 0

* one decision at the input vd; sign is +1 when outp would be high
let probe = low
let step = -2
let sign = 0
let signs = vector(2)
while step lt 12
  if step ge 0
    let probe = (low + high) / 2
  end
  if step eq -1
    let probe = high
  end
  alterparam vd = $&probe
  reset
  tran 20p $&t_read 0 1n
  let last = length(v(xfix.x1.qp)) - 1
  let qp = v(xfix.x1.qp)[last]
  let qn = v(xfix.x1.qn)[last]
  let sign = 1
  if qp lt qn
    let sign = -1
  end
  if step lt 0
    let signs[step + 2] = sign
  else
    if sign gt 0
      let high = probe
    else
      let low = probe
    end
  end
  let step = step + 1
end

* the bracket must hold the flip
if (signs[0] gt 0) or (signs[1] lt 0)
  echo "offset outside +-40 mV"
  let failed = 1
end
let offset = (low + high) / 2 * 1e3
if failed eq 0
  echo "offset_mv = $&offset"
end
.endc
.end
