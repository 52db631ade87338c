SkoLatchSAR off current of the MSB sampling gate and on resistance of the MSB DAC switch

* off sampling gate, input at vss or vref against a bottom plate at the other
xoff_low vdd 0 in_low plate_high off offb sample_switch k=512
xoff_high vdd 0 in_high plate_low off offb sample_switch k=512
vin_low in_low 0 0
vplate_high plate_high 0 {vref}
vin_high in_high 0 {vref}
vplate_low plate_low 0 0
voff off 0 0
voffb offb 0 {vdd}

* on dac switch to each rail, 10 uA drawn from the plate
xvref vdd 0 vdd hold vref bot_vref dac_switch k=512
xvss vdd 0 0 hold vref bot_vss dac_switch k=512
vhold hold 0 0
iout_vref bot_vref 0 10u
iin_vss 0 bot_vss 10u

vdd vdd 0 {vdd}
vref vref 0 {vref}

.control
set num_threads=1
op
let leak_low_na = abs(i(vin_low)) * 1e9
let leak_high_na = abs(i(vin_high)) * 1e9
let ron_vref_ohm = (v(vref) - v(bot_vref)) / 10e-6
let ron_vss_ohm = v(bot_vss) / 10e-6
print leak_low_na leak_high_na ron_vref_ohm ron_vss_ohm
.endc
.end
