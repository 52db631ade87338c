* bias start-up and power-down release
.options method=gear reltol=1e-4

* slow supply ramp to 1 us, pd pulse 2.5 to 4 us, supply off 5.5 to 6.5 us, fast ramp to 6.6 us
vdd vdd 0 pwl(0 0 1u {vdd} 5.5u {vdd} 5.6u 0 6.5u 0 6.6u {vdd})
vref vref_drive 0 pwl(0 0 1u {vref} 5.5u {vref} 5.6u 0 6.5u 0 6.6u {vref})
rref vref_drive vref 50

vpd pd_drive 0 pwl(0 0 2.5u 0 2.5001u {vdd} 4u {vdd} 4.0001u 0)
rpd pd_drive pd 50

* slow mode holds cmp_en low for 0.5 us after each event
.param delay = {0.5u*(1-fast)}
ven en_drive 0 pwl(
+ 0 0 1u {vdd*fast} {1u+delay+0.1n} {vdd*fast} {1u+delay+0.2n} {vdd}
+ 2.5u {vdd} 2.5001u 0 {4u+delay+0.1n} 0 {4u+delay+0.2n} {vdd}
+ 5.5u {vdd} 5.6u 0 6.5u 0 6.6u {vdd*fast} {6.6u+delay+0.1n} {vdd*fast} {6.6u+delay+0.2n} {vdd})
ren en_drive cmp_en 50

xbias vdd 0 pd cmp_en vref icmp vcm bias

* comparator reference diode and tail gates
vicmp icmp icmp_load 0
xdiode icmp_load icmp_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xtail 0 icmp_load 0 0 sg13_lv_nmos w=10u l=0.5u ng=1

* both top plates on vcm
xplates vcm 0 cap_cmim w=54u l=54u

.control
set num_threads=1
save i(vdd) i(vref) i(vicmp) v(vcm)
tran 1n 8.1u 0 2n

* these names must differ from node names, because let overwrites a node voltage of the same name
let bias_current = -i(vdd) - i(vicmp)
let comparator_current = i(vicmp)
let common_mode = v(vcm)
let isupply = -i(vdd) - i(vref)

* settling of each signal after each event
let events = vector(3)
let events[0] = 1u
let events[1] = 4u
let events[2] = 6.6u
let window = 1.4u
let hold = 0.3u
let tail = 50n
let floors = vector(3)
let floors[0] = 2u
let floors[1] = 5u
let floors[2] = 0.6
let band = 0.02

let settled = 1
let worst = 0
let finals = vector(3)
let times = vector(3)
let event = 0
while event < 3
  let event_time = events[event]
  let window_end = event_time + window
  let inside = (time ge event_time) * (time le window_end)
  let tail_mask = (time ge window_end - tail) * (time le window_end)
  let slowest = 0
  let index = 0
  foreach name bias_current comparator_current common_mode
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
  let vcm_v = finals[2]
  echo settle_us = $&settle_us
  echo settle_ramp_us = $&ramp_us
  echo settle_release_us = $&release_us
  echo settle_fast_ramp_us = $&fast_ramp_us
  echo ibias_ua = $&ibias_ua
  echo icmp_ua = $&icmp_ua
  echo vcm_v = $&vcm_v
end
if pd_current > -1
  let pd_current_ua = pd_current*1e6
  echo pd_current_ua = $&pd_current_ua
end
.endc

.end
