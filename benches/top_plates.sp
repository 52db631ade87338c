top plates held through one conversion after the first trial, both sides

.include benches/dac_side_fixture.spice

* abstol at 10 pA: with the default the operating point of the whole array stalls at ff_cold
.options method=gear reltol=1e-4 abstol=1e-11
.param tsample=100n

* supplies and bench sources
vdd vdd 0 {vdd}
vrefsource vrefs 0 {vref}
rref vrefs vref 50
vpdsource pds 0 0
vensource ens 0 {vdd}
rpd pds pd 50
ren ens cmp_en 50

* inputs set per case in the control section
vinpsource inps 0 0.9
vinnsource inns 0 0
rinp inps inp 200
rinn inns inn 200

* sample falls at tsample, and the strobe stays low so that the comparator tracks through the hold.
* The dc value of sample serves the ac run, which needs the plates floating.
vsamplesource samples 0 dc 0 pwl(0 {vdd} {tsample} {vdd} {tsample+0.1n} 0)
vstrobesource strobes 0 0
rsample samples sample 50
rstrobe strobes strobe 50

* first trial only, c9 high on the p side and its complement on the n side
vhigh highs 0 {vdd}
vlow lows 0 0
rhigh highs high 50
rlow lows low 50

* vcm, comparator current and phases as in the converter
xbias vdd 0 pd cmp_en vref icmp vcm bias
xphase vdd 0 strobe sample phi1 phi1b phi2 phi2b samptop samptopb sampbot sampbotb phase_gen
xcmp vdd 0 topp topn icmp phi1 phi1b phi2 phi2b outp outn comparator_core
.ic v(xcmp.qp)=0 v(xcmp.qn)={vdd}

* ac probes for the array capacitance
iprobep 0 topp dc 0 ac 1
iproben 0 topn dc 0 ac 0

* one inverter on each comparator output
xloadpn outpb outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloadpp outpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xloadnn outnb outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloadnp outnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u

* both sides of the dac, first trial only, with an ammeter on each array's top plate
vchargep topp toppdac 0
vchargen topn topndac 0
xsidep vdd 0 inp topp toppdac vcm vref sampbot sampbotb samptop samptopb
+ low low low low low low low low low high low dac_side
xsiden vdd 0 inn topn topndac vcm vref sampbot sampbotb samptop samptopb
+ high high high high high high high high high low low dac_side

.control
set num_threads=1

* The droop is taken from the charge that leaves each array, not from the plate voltage. At a
* sub-nA leak the transient charge balance of a thousand cap_cmim units, each with 55 mohm
* inside, moves with the time step by up to 40%.

* capacitance of each array at its top plate, from an ac run with the plates floating
op
ac lin 1 1meg 1meg
let capacitance_p = imag(i(vchargep)/v(topp))/(2*pi*1meg)
set array_p = "$&capacitance_p"
alter iprobep acmag = 0
alter iproben acmag = 1
ac lin 1 1meg 1meg
let capacitance_n = imag(i(vchargen)/v(topn))/(2*pi*1meg)
set array_n = "$&capacitance_n"
echo "array capacitance $array_p F and $array_n F"

save vdd topp topn samptop sampbot i(vchargep) i(vchargen)
+ xsidep.bot0 xsidep.bot1 xsidep.bot2 xsidep.bot3 xsidep.bot4 xsidep.bot5 xsidep.bot6 xsidep.bot7 xsidep.bot8 xsidep.bot9 xsidep.bot10
+ xsiden.bot0 xsiden.bot1 xsiden.bot2 xsiden.bot3 xsiden.bot4 xsiden.bot5 xsiden.bot6 xsiden.bot7 xsiden.bot8 xsiden.bot9 xsiden.bot10

* full scale both ways, then 50 mV beyond it both ways
set headroom_low = 1e6
set droop_high = -1
set beyond_low = 1e6
set beyond_droop_high = -1
foreach case 1 2 3 4
  if $case eq 1
    set positive = 0.9
    set negative = 0
  end
  if $case eq 2
    set positive = 0
    set negative = 0.9
  end
  if $case eq 3
    set positive = 0.95
    set negative = -0.05
  end
  if $case eq 4
    set positive = -0.05
    set negative = 0.95
  end
  alter vinpsource dc = $positive
  alter vinnsource dc = $negative
  tran 0.5n 1.15u

  * the plates float from just after the top switch opens
  meas tran open_at when v(samptop)=0.5 fall=1
  meas tran trial_at when v(sampbot)=0.5 fall=1
  let float_from = open_at + 0.5n
  let settled_at = trial_at + 30n
  let hold_end = trial_at + 1u
  let excursion_p = v(topp) - v(vdd)
  let excursion_n = v(topn) - v(vdd)
  meas tran above_p max excursion_p from=$&float_from to=$&hold_end
  meas tran above_n max excursion_n from=$&float_from to=$&hold_end
  let above = above_p
  if above_n gt above_p
    let above = above_n
  end
  let headroom = -above*1e3

  * attenuation of each side from the first trial, top against the weighted bottom plates
  let average_p = (v(xsidep.bot0) + v(xsidep.bot10) + 2*v(xsidep.bot1) + 4*v(xsidep.bot2) + 8*v(xsidep.bot3) + 16*v(xsidep.bot4) + 32*v(xsidep.bot5) + 64*v(xsidep.bot6) + 128*v(xsidep.bot7) + 256*v(xsidep.bot8) + 512*v(xsidep.bot9))/1024
  let average_n = (v(xsiden.bot0) + v(xsiden.bot10) + 2*v(xsiden.bot1) + 4*v(xsiden.bot2) + 8*v(xsiden.bot3) + 16*v(xsiden.bot4) + 32*v(xsiden.bot5) + 64*v(xsiden.bot6) + 128*v(xsiden.bot7) + 256*v(xsiden.bot8) + 512*v(xsiden.bot9))/1024
  meas tran top_p_before find v(topp) at=$&float_from
  meas tran top_n_before find v(topn) at=$&float_from
  meas tran top_p_settled find v(topp) at=$&settled_at
  meas tran top_n_settled find v(topn) at=$&settled_at
  meas tran average_p_before find average_p at=$&float_from
  meas tran average_n_before find average_n at=$&float_from
  meas tran average_p_settled find average_p at=$&settled_at
  meas tran average_n_settled find average_n at=$&settled_at
  meas tran average_p_end find average_p at=$&hold_end
  meas tran average_n_end find average_n at=$&hold_end
  let attenuation_p = (top_p_settled - top_p_before)/(average_p_settled - average_p_before)
  let attenuation_n = (top_n_settled - top_n_before)/(average_n_settled - average_n_before)

  * droop referred to the input: the charge into each array over the hold, divided by the
  * array's capacitance and the attenuation, plus any drift of its bottom plates
  meas tran charge_p integ i(vchargep) from=$&settled_at to=$&hold_end
  meas tran charge_n integ i(vchargen) from=$&settled_at to=$&hold_end
  let droop_p = charge_p/(attenuation_p*$array_p) + average_p_end - average_p_settled
  let droop_n = charge_n/(attenuation_n*$array_n) + average_n_end - average_n_settled
  let droop = abs(droop_p - droop_n)/(1.8/1024)
  echo "inputs $positive V and $negative V: headroom $&headroom mV, attenuation $&attenuation_p and $&attenuation_n, droop $&droop lsb"

  if $case lt 3
    if headroom lt $headroom_low
      set headroom_low = $&headroom
    end
    if droop gt $droop_high
      set droop_high = $&droop
    end
  else
    if headroom lt $beyond_low
      set beyond_low = $&headroom
    end
    if droop gt $beyond_droop_high
      set beyond_droop_high = $&droop
    end
  end
end

let headroom_mv = $headroom_low
let excursion_mv = -headroom_mv
let droop_lsb = $droop_high
let beyond_headroom_mv = $beyond_low
let beyond_droop_lsb = $beyond_droop_high
print headroom_mv excursion_mv droop_lsb beyond_headroom_mv beyond_droop_lsb
.endc
.end
