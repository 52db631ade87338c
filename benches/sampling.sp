sampling network and dac settling, both sides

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

* p side
xswp0 vdd 0 inp botp0 sampbot sampbotb sample_switch k=1
xswp1 vdd 0 inp botp1 sampbot sampbotb sample_switch k=2
xswp2 vdd 0 inp botp2 sampbot sampbotb sample_switch k=4
xswp3 vdd 0 inp botp3 sampbot sampbotb sample_switch k=8
xswp4 vdd 0 inp botp4 sampbot sampbotb sample_switch k=16
xswp5 vdd 0 inp botp5 sampbot sampbotb sample_switch k=32
xswp6 vdd 0 inp botp6 sampbot sampbotb sample_switch k=64
xswp7 vdd 0 inp botp7 sampbot sampbotb sample_switch k=128
xswp8 vdd 0 inp botp8 sampbot sampbotb sample_switch k=256
xswp9 vdd 0 inp botp9 sampbot sampbotb sample_switch k=512
xswp10 vdd 0 inp botp10 sampbot sampbotb sample_switch k=1
xdsp0 vdd 0 low sampbot vref botp0 dac_switch k=1
xdsp1 vdd 0 low sampbot vref botp1 dac_switch k=2
xdsp2 vdd 0 low sampbot vref botp2 dac_switch k=4
xdsp3 vdd 0 low sampbot vref botp3 dac_switch k=8
xdsp4 vdd 0 low sampbot vref botp4 dac_switch k=16
xdsp5 vdd 0 low sampbot vref botp5 dac_switch k=32
xdsp6 vdd 0 low sampbot vref botp6 dac_switch k=64
xdsp7 vdd 0 low sampbot vref botp7 dac_switch k=128
xdsp8 vdd 0 d8 sampbot vref botp8 dac_switch k=256
xdsp9 vdd 0 d9 sampbot vref botp9 dac_switch k=512
xdsp10 vdd 0 low sampbot vref botp10 dac_switch k=1
xdacp vdd 0 topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 cdac
xtopp vdd 0 topp topswitchp samptop samptopb sample_switch k=4 lp=0.5u

* n side
xswn0 vdd 0 inn botn0 sampbot sampbotb sample_switch k=1
xswn1 vdd 0 inn botn1 sampbot sampbotb sample_switch k=2
xswn2 vdd 0 inn botn2 sampbot sampbotb sample_switch k=4
xswn3 vdd 0 inn botn3 sampbot sampbotb sample_switch k=8
xswn4 vdd 0 inn botn4 sampbot sampbotb sample_switch k=16
xswn5 vdd 0 inn botn5 sampbot sampbotb sample_switch k=32
xswn6 vdd 0 inn botn6 sampbot sampbotb sample_switch k=64
xswn7 vdd 0 inn botn7 sampbot sampbotb sample_switch k=128
xswn8 vdd 0 inn botn8 sampbot sampbotb sample_switch k=256
xswn9 vdd 0 inn botn9 sampbot sampbotb sample_switch k=512
xswn10 vdd 0 inn botn10 sampbot sampbotb sample_switch k=1
xdsn0 vdd 0 high sampbot vref botn0 dac_switch k=1
xdsn1 vdd 0 high sampbot vref botn1 dac_switch k=2
xdsn2 vdd 0 high sampbot vref botn2 dac_switch k=4
xdsn3 vdd 0 high sampbot vref botn3 dac_switch k=8
xdsn4 vdd 0 high sampbot vref botn4 dac_switch k=16
xdsn5 vdd 0 high sampbot vref botn5 dac_switch k=32
xdsn6 vdd 0 high sampbot vref botn6 dac_switch k=64
xdsn7 vdd 0 high sampbot vref botn7 dac_switch k=128
xdsn8 vdd 0 d8b sampbot vref botn8 dac_switch k=256
xdsn9 vdd 0 d9b sampbot vref botn9 dac_switch k=512
xdsn10 vdd 0 low sampbot vref botn10 dac_switch k=1
xdacn vdd 0 topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 cdac
xtopn vdd 0 topn vcm samptop samptopb sample_switch k=4 lp=0.5u

* msb gate alone for ron, 1 mV across it
xron vdd 0 rona ronb vdd 0 sample_switch k=512
vrona rona 0 dc 0.45
vronb ronb rona dc 1m

.control
set num_threads=1
save topp topn inps samptop d8 botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 i(vronb) i(vtopsense)

* input step while sampling, then two trials
tran 0.5n 460n
meas tran step_at when v(inps)=0.675 rise=1
meas tran open_at when v(samptop)=0.5 fall=1
meas tran second_at when v(d8)=0.5 rise=1
let before_open = open_at - 5n
let before_second = second_at - 2n
let before_end = 455n

* attenuation of the p side from the first trial, top against the weighted bottom plates
let average = (v(botp0) + v(botp10) + 2*v(botp1) + 4*v(botp2) + 8*v(botp3) + 16*v(botp4) + 32*v(botp5) + 64*v(botp6) + 128*v(botp7) + 256*v(botp8) + 512*v(botp9))/1024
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
  let msb_ps = -ph(v(botp9)/v(inps))/omega*1e12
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
