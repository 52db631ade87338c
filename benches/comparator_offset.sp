comparator offset: bisection of a dc input for the decision flip

.param vcm=0.75 vd=0
.param fastmode={fast}
.param t_strobe='fastmode > 0.5 ? 2n : 314.5n'
.param ton=2n
.param t_read='t_strobe + 4n'
.csparam t_read={t_read}

vdd vdd 0 {vdd}

* bias with pd low; cmp_en as the logic drives it, rising 312 ns before the strobe in slow mode
vref vref_src 0 {vref}
rref vref_src vref 50
vpd pd_src 0 0
rpd pd_src pd 50
ven en_src 0 pwl(0 {vdd * fastmode} {ton} {vdd * fastmode} {ton + 0.1n} {vdd})
ren en_src cmp_en 50
xbias vdd 0 pd cmp_en vref icmp vcm bias

vstb stb_src 0 pwl(0 0 {t_strobe} 0 {t_strobe + 0.1n} {vdd})
rstb stb_src strobe 50
vsmp sample 0 0

vinp inp_src 0 {vcm + vd / 2}
vinn inn_src 0 {vcm - vd / 2}
rinp inp_src inp 200
rinn inn_src inn 200
XCtp inp 0 cap_cmim w=38u l=38u
XCtn inn 0 cap_cmim w=38u l=38u

xphase vdd 0 strobe sample phi1 phi1b phi2 phi2b samp_top samp_topb samp_bot samp_botb phase_gen
x1 vdd 0 inp inn icmp phi1 phi1b phi2 phi2b outp outn comparator_core

XCst samp_top 0 cap_cmim w=5.7u l=5.7u
XCstb samp_topb 0 cap_cmim w=6.8u l=6.8u
XCsb samp_bot 0 cap_cmim w=46.8u l=46.8u
XCsbb samp_botb 0 cap_cmim w=45.4u l=45.4u

XMlp1 lop outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMln1 lop outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMlp2 lon outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMln2 lon outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
cop outp 0 10f
con outn 0 10f

.ic v(x1.qp)=0 v(x1.qn)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save x1.qp x1.qn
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
  let last = length(v(x1.qp)) - 1
  let qp = v(x1.qp)[last]
  let qn = v(x1.qn)[last]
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
