* bias start-up and power-down release
.options method=gear reltol=1e-4
.csparam vdd_v={vdd}
.csparam vref_v={vref}

* slow supply ramp to 1 us, pd pulse 2.5 to 4 us, supply off 5.5 to 6.5 us, fast ramp to 6.6 us
vdd vdd 0 pwl(0 0 1u {vdd} 5.5u {vdd} 5.6u 0 6.5u 0 6.6u {vdd})
vddc vddc 0 pwl(0 0 1u {vdd} 5.5u {vdd} 5.6u 0 6.5u 0 6.6u {vdd})
vref vref_drive 0 pwl(0 0 1u {vref} 5.5u {vref} 5.6u 0 6.5u 0 6.6u {vref})
rref vref_drive vref 50

vpd pd_drive 0 pwl(0 0 2.5u 0 2.5001u {vdd} 4u {vdd} 4.0001u 0)
rpd pd_drive pd 50

* the logic holds cmp_en low in power-down. After each event fast mode raises it at once, and
* slow mode 0.5 us later, at the start of the first sampling phase (312.5 ns before the first strobe)
.param delay = {0.5u*(1-fast)}
ven en_drive 0 pwl(
+ 0 0 1u {vdd*fast} {1u+delay+0.1n} {vdd*fast} {1u+delay+0.2n} {vdd}
+ 2.5u {vdd} 2.5001u 0 {4u+delay+0.1n} 0 {4u+delay+0.2n} {vdd}
+ 5.5u {vdd} 5.6u 0 6.5u 0 6.6u {vdd*fast} {6.6u+delay+0.1n} {vdd*fast} {6.6u+delay+0.2n} {vdd})
ren en_drive cmp_en 50

xbias vdd 0 pd cmp_en vref icmp vcm bias

* the comparator as its load, tracking with both inputs on vcm as in the sampling phase
vicmp icmp icmp_core 0
vstb strobe_drive 0 0
rstb strobe_drive strobe 50
vsmp sample_drive 0 0
rsmp sample_drive sample 50
xphase vddc 0 strobe sample phi1 phi1b phi2 phi2b samp_top samp_topb samp_bot samp_botb phase_gen
xcore vddc 0 vcm vcm icmp_core phi1 phi1b phi2 phi2b outp outn comparator_core

* both top plates on vcm
xplates vcm 0 cap_cmim w=74u l=74u

.control
set num_threads=1
save i(vdd) i(vddc) i(vref) i(vicmp) v(vcm)
tran 1n 8.1u 0 2n

* these names must differ from node names, because let overwrites a node voltage of the same name
let bias_current = -i(vdd) - i(vicmp)
let comparator_current = i(vicmp)
let tail_current = -i(vddc)
let common_mode = v(vcm)
let isupply = -i(vdd) - i(vddc) - i(vref)

* settling of each signal after each event
let events = vector(3)
let events[0] = 1u
let events[1] = 4u
let events[2] = 6.6u
let window = 1.4u
let hold = 0.3u
let tail = 50n
let floors = vector(4)
let floors[0] = 2u
let floors[1] = 5u
let floors[2] = 30u
let floors[3] = 0.6
let band = 0.02

let settled = 1
let worst = 0
let finals = vector(4)
let times = vector(3)
let event = 0
while event < 3
  let event_time = events[event]
  let window_end = event_time + window
  let inside = (time ge event_time) * (time le window_end)
  let tail_mask = (time ge window_end - tail) * (time le window_end)
  let slowest = 0
  let index = 0
  foreach name bias_current comparator_current tail_current common_mode
    let signal = 0
    let final = -1
    let last = window
    let signal = $name
    let final = mean(signal*tail_mask)/mean(tail_mask)
    let outside = (abs(signal - final) gt band*abs(final)) * inside
    let last = vecmax(outside*time) - event_time
    if final < floors[index]
      echo $name settles at $&final, below its floor after event $&event
      let settled = 0
    end
    if last > window - hold
      echo $name never settles after event $&event
      let settled = 0
    end
    if last > slowest
      let slowest = last
    end
    if event = 1
      let finals[index] = final
    end
    let index = index + 1
  end
  let times[event] = slowest
  if slowest > worst
    let worst = slowest
  end
  let event = event + 1
end

* power-down current over the last 0.5 us of pd
let pd_current = -1
let quiet = (time ge 3.5u) * (time le 4u)
let pd_current = mean(isupply*quiet)/mean(quiet)

if settled = 1
  let settle_us = worst*1e6
  let ramp_us = times[0]*1e6
  let release_us = times[1]*1e6
  let fast_ramp_us = times[2]*1e6
  let ibias_ua = finals[0]*1e6
  let icmp_ua = finals[1]*1e6
  let itail_ua = finals[2]*1e6
  let vcm_v = finals[3]
  echo settle_us = $&settle_us
  echo settle_ramp_us = $&ramp_us
  echo settle_release_us = $&release_us
  echo settle_fast_ramp_us = $&fast_ramp_us
  echo ibias_ua = $&ibias_ua
  echo icmp_ua = $&icmp_ua
  echo itail_ua = $&itail_ua
  echo vcm_v = $&vcm_v
end
if pd_current > -1
  let pd_current_ua = pd_current*1e6
  echo pd_current_ua = $&pd_current_ua
end

* comparator reference against temperature, running with cmp_en high
alter vdd dc = $&vdd_v
alter vddc dc = $&vdd_v
alter vref dc = $&vref_v
alter vpd dc = 0
alter ven dc = $&vdd_v
dc temp -40 105 1
let reference = i(vicmp)
let points = length(reference)
if points = 146
  let icmp_m40_ua = reference[0]*1e6
  let icmp_27_ua = reference[67]*1e6
  let icmp_105_ua = reference[145]*1e6
  echo icmp_m40_ua = $&icmp_m40_ua
  echo icmp_27_ua = $&icmp_27_ua
  echo icmp_105_ua = $&icmp_105_ua
else
  echo temperature sweep gave $&points points, not 146
end
.endc

.end
