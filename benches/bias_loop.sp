* bias loop gain, phase margin and step response
.options method=gear reltol=1e-4
.csparam vdd_v={vdd}
.csparam en_v={en}

* The bias has two loops. The cold branch is negative feedback: xmv1 senses va and drives the gate of
* the follower xmv2 at vb, whose source is va, and xcv at vb is its dominant pole. The beta multiplier
* (xm1 to xm4 and xr1) is positive feedback through nbias and pbias. xmv4 hangs on pbias but feeds
* nothing back into it, and the start-up is off once running, so there is no third loop.
*
* bias_open brings out the gates of xmv2 (vb_gate) and xm4 (pbias_gate). Each loop is closed here
* through a 0 V source at that gate and broken by Middlebrook's double injection (voltage in series,
* then current into the driving side), which carries no DC and leaves the operating point alone:
* Tv = -v(driver)/v(gate), Ti = -1/i(source) - 1, T = (Tv Ti - 1)/(Tv + Ti + 2). R. D. Middlebrook,
* "Measurement of loop gain in feedback systems", Int. J. Electronics, 1975.

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref_drive 0 {vref}
rref vref_drive vref 50
vpd pd_drive 0 0
rpd pd_drive pd 50
ven en_drive 0 {vdd*en}
ren en_drive cmp_en 50

xbias vdd 0 pd cmp_en vref icmp vcm vb vb_gate pbias pbias_gate bias_open

* loop openings
vcold vb_gate vb dc 0 ac 0
icold 0 vb dc 0 ac 0
vbeta pbias_gate pbias dc 0 ac 0
ibeta 0 pbias dc 0 ac 0

* 100 nA step into vb, about 5% of the cold branch's own current
istep 0 vb dc 0 pulse(0 100n 1u 1n 1n 10u 20u)

* the comparator as its load, tracking with both inputs on vcm
vicmp icmp icmp_core 0
vstb strobe_drive 0 0
rstb strobe_drive strobe 50
vsmp sample_drive 0 0
rsmp sample_drive sample 50
xphase vddc 0 strobe sample phi1 phi1b phi2 phi2b samp_top samp_topb samp_bot samp_botb phase_gen
xcore vddc 0 vcm vcm icmp_core phi1 phi1b phi2 phi2b outp outn comparator_core
xplates vcm 0 cap_cmim w=74u l=74u

.control
set num_threads=1
let running = 0

* both loops must be running, not in the beta multiplier's zero-current state
op
let va_op = v(xbias.va)
let nres_op = v(xbias.nres)
if va_op > 0.1
  if nres_op > 0.02
    let running = 1
  end
end
if running = 0
  echo bias not running at the operating point: va $&va_op V, nres $&nres_op V
end

* cold-branch loop
alter @vcold[acmag] = 1
alter @icold[acmag] = 0
ac dec 40 1 10g
let tv = -v(vb)/v(vb_gate)
alter @vcold[acmag] = 0
alter @icold[acmag] = 1
ac dec 40 1 10g
let ti = -1/i(vcold) - 1
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
alter @icold[acmag] = 0

* a second crossing of 0 dB would leave the margin at the first one meaningless
let crossings = 0
let point = 1
while point < length(loop_db)
  if (loop_db[point] > 0) ne (loop_db[point - 1] > 0)
    let crossings = crossings + 1
  end
  let point = point + 1
end

let cold_ugf = -1
let cold_phase = -1000
if crossings = 1
  meas ac cold_ugf when loop_db=0 cross=1
  meas ac cold_phase find loop_deg when loop_db=0 cross=1
end
let cold_dc_db = loop_db[0]
let cold_dc_deg = loop_deg[0]
let cold_good = running
if cold_dc_db < 0
  echo cold-branch loop gain below 0 dB at 1 Hz
  let cold_good = 0
end
if abs(cold_dc_deg) > 10
  echo cold-branch loop is not negative feedback at 1 Hz: $&cold_dc_deg deg
  let cold_good = 0
end
if crossings ne 1
  echo cold-branch loop gain crosses 0 dB $&crossings times
  let cold_good = 0
end
if cold_ugf < 0
  echo no cold-branch unity-gain frequency
  let cold_good = 0
end
if cold_phase < -720
  echo no phase at the cold-branch crossing
  let cold_good = 0
end
if cold_good = 1
  let cold_ugf_mhz = cold_ugf*1e-6
  let cold_pm = 180 + cold_phase
  echo loop_dc_db = $&cold_dc_db
  echo loop_ugf_mhz = $&cold_ugf_mhz
  echo phase_margin_deg = $&cold_pm
end

* beta multiplier loop, whose gain must stay below one at every frequency
alter @vbeta[acmag] = 1
ac dec 40 1 10g
let tv = -v(pbias)/v(pbias_gate)
alter @vbeta[acmag] = 0
alter @ibeta[acmag] = 1
ac dec 40 1 10g
let ti = -1/i(vbeta) - 1
let beta = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let beta_gain = vecmax(mag(beta))
let beta_dc = real(beta[0])
if running = 1
  if beta_dc < 0
    echo beta_loop_gain = $&beta_gain
  else
    echo beta multiplier loop is not positive feedback at 1 Hz
  end
end

* small-step response of the cold-branch current (va) and of icmp
tran 1n 3u 0 1n
let step_time = 1u
let step_edge = step_time + 2n
let before = (time ge step_time - 200n) * (time lt step_time)
let after = time gt step_edge
let settled = time ge 2.8u
let band = 0.02
let ringing = 0
let which = 0
while which < 2
  if which = 0
    let signal = v(xbias.va)
  else
    let signal = i(vicmp)
  end
  let initial = mean(signal*before)/mean(before)
  let final = mean(signal*settled)/mean(settled)
  let change = final - initial
  let overshoot = -1
  let swings = -1
  if abs(change) > 1e-12
    let error = (signal - final)/change
    let overshoot = vecmax(error*after)*100
    if overshoot < 0
      let overshoot = 0
    end

    * sides of the final value visited after the step, beyond the band
    let side = 0
    let swings = 0
    let point = 0
    let points = length(error)
    while point < points
      if after[point] > 0
        if error[point] > band
          if side < 0
            let swings = swings + 1
          end
          let side = 1
        end
        if error[point] < -band
          if side > 0
            let swings = swings + 1
          end
          let side = -1
        end
      end
      let point = point + 1
    end
  end
  if which = 0
    let va_overshoot = overshoot
    let va_swings = swings
  else
    let icmp_overshoot = overshoot
    let icmp_swings = swings
  end
  let which = which + 1
end
if running = 1
  if va_overshoot > -1
    echo step_overshoot_pct = $&va_overshoot
    echo step_crossings = $&va_swings
  else
    echo no step in va
  end
  if en_v > 0.5
    if icmp_overshoot > -1
      echo icmp_overshoot_pct = $&icmp_overshoot
      echo icmp_crossings = $&icmp_swings
    else
      echo no step in icmp
    end
  end
end
.endc

.end
