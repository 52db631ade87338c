sampling network and dac settling, both sides

.include benches/dac_side_fixture.spice

* abstol at 10 pA: with the default the operating point of the whole array stalls at ff_cold
.options method=gear reltol=1e-4 abstol=1e-11
.param tsample=330n tbit=62.5n

* supplies and bench sources
vdd vdd 0 {vdd}
vrefsource vrefs 0 {vref}
rref vrefs vref 50
vcmsource vcms 0 0.75
rcm vcms vcm 200
vtopsense vcm topswitchp 0

* full-scale reversal at 20 ns, then held for the conversion
vinpsource inps 0 dc 0.45 ac 0.5 pwl(0 0 20n 0 20.1n 0.9)
vinnsource inns 0 dc 0.45 ac -0.5 pwl(0 0.9 20n 0.9 20.1n 0)
rinp inps inp 200
rinn inns inn 200

* sampling phases: top plates open at tsample, bottom plates 1 ns later
vsamptop samptops 0 pwl(0 {vdd} {tsample} {vdd} {tsample+0.1n} 0)
vsamptopb samptopbs 0 pwl(0 0 {tsample} 0 {tsample+0.1n} {vdd})
vsampbot sampbots 0 pwl(0 {vdd} {tsample+1n} {vdd} {tsample+1.1n} 0)
vsampbotb sampbotbs 0 pwl(0 0 {tsample+1n} 0 {tsample+1.1n} {vdd})
rsamptop samptops samptop 50
rsamptopb samptopbs samptopb 50
rsampbot sampbots sampbot 50
rsampbotb sampbotbs sampbotb 50

* trial bits: first trial c9 on the p side and its complement on the n side, second trial adds c8
vhigh highs 0 {vdd}
vlow lows 0 0
rhigh highs high 50
rlow lows low 50
vd9 d9s 0 pwl(0 0 {tsample} 0 {tsample+0.1n} {vdd})
vd9b d9bs 0 pwl(0 {vdd} {tsample} {vdd} {tsample+0.1n} 0)
vd8 d8s 0 pwl(0 0 {tsample+tbit} 0 {tsample+tbit+0.1n} {vdd})
vd8b d8bs 0 pwl(0 {vdd} {tsample+tbit} {vdd} {tsample+tbit+0.1n} 0)
rd9 d9s d9 50
rd9b d9bs d9b 50
rd8 d8s d8 50
rd8b d8bs d8b 50

* both sides of the dac, first two trials on the p side and their complement on the n side
xsidep vdd 0 inp topp topp topswitchp vref sampbot sampbotb samptop samptopb
+ low low low low low low low low d8 d9 low dac_side
xsiden vdd 0 inn topn topn vcm vref sampbot sampbotb samptop samptopb
+ high high high high high high high high d8b d9b low dac_side

* msb gate alone for ron, 1 mV across it
xron vdd 0 rona ronb vdd 0 sample_switch k=512
vrona rona 0 dc 0.45
vronb ronb rona dc 1m

.control
set num_threads=1
save topp topn inps samptop d8 xsidep.bot0 xsidep.bot1 xsidep.bot2 xsidep.bot3 xsidep.bot4 xsidep.bot5 xsidep.bot6 xsidep.bot7 xsidep.bot8 xsidep.bot9 xsidep.bot10 i(vronb) i(vtopsense)

* input step while sampling, then two trials
tran 0.5n 460n
meas tran step_at when v(inps)=0.675 rise=1
meas tran open_at when v(samptop)=0.5 fall=1
meas tran second_at when v(d8)=0.5 rise=1
let before_open = open_at - 5n
let before_second = second_at - 2n
let before_end = 455n

* attenuation of the p side from the first trial, top against the weighted bottom plates
let average = (v(xsidep.bot0) + v(xsidep.bot10) + 2*v(xsidep.bot1) + 4*v(xsidep.bot2) + 8*v(xsidep.bot3) + 16*v(xsidep.bot4) + 32*v(xsidep.bot5) + 64*v(xsidep.bot6) + 128*v(xsidep.bot7) + 256*v(xsidep.bot8) + 512*v(xsidep.bot9))/1024
let float_from = open_at + 0.5n
meas tran top_floating find v(topp) at=$&float_from
meas tran average_floating find average at=$&float_from
meas tran top_trial find v(topp) at=$&before_second
meas tran average_trial find average at=$&before_second
let attenuation = (top_trial - top_floating)/(average_trial - average_floating)

* input equivalent of the stored charge, in which a top-plate error counts 1/attenuation times
let sampled = average - v(topp)/attenuation
meas tran sampled_final find sampled at=$&before_open
let sampled_error = abs(sampled - sampled_final)
meas tran sampled_last when sampled_error=0.44m cross=last from=$&step_at to=$&before_open
let settle_ns = (sampled_last - step_at)*1e9

let difference = v(topp) - v(topn)
meas tran first_final find difference at=$&before_second
meas tran second_final find difference at=$&before_end
let first_error = abs(difference - first_final)/attenuation
let second_error = abs(difference - second_final)/attenuation
meas tran first_last when first_error=0.44m cross=last from=$&open_at to=$&before_second
meas tran second_last when second_error=0.44m cross=last from=$&second_at to=$&before_end
let first_ns = (first_last - open_at)*1e9
let second_ns = (second_last - second_at)*1e9
let dac_settle_ns = first_ns
if second_ns gt first_ns
  let dac_settle_ns = second_ns
end
print attenuation settle_ns first_ns second_ns dac_settle_ns

* ron of the msb gate
dc vrona 0 0.9 0.025
let ron = 1m/abs(i(vronb))
let ron_high = vecmax(ron)
let ron_low = vecmin(ron)
let ron_spread_ohm = ron_high - ron_low
print ron_high ron_low ron_spread_ohm

* tracking delay against input level, differential ac at 500 kHz
set delay_low = 1e6
set delay_high = -1e6
foreach level 0 0.05 0.1 0.15 0.2 0.225 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.675 0.7 0.75 0.8 0.85 0.9
  let other = 0.9 - $level
  alter vinpsource dc = $level
  alter vinnsource dc = $&other
  ac lin 1 500k 500k
  let omega = 2*pi*real(frequency)
  let network_ps = (-pi/2 - ph(i(vtopsense)))/omega*1e12
  let msb_ps = -ph(v(xsidep.bot9)/v(inps))/omega*1e12
  echo "input $level V: network delay $&network_ps ps, msb path delay $&msb_ps ps"
  if network_ps < $delay_low
    set delay_low = $&network_ps
  end
  if network_ps > $delay_high
    set delay_high = $&network_ps
  end
end
let delay_spread_ps = $delay_high - $delay_low
print delay_spread_ps
.endc
.end
