SkoLatchSAR supply and reference current in power-down

.include ip/sar_adc.spice
.include benches/converter_fixture.spice

* one conversion, then power-down from 2.2 us; the mean is taken from 3 to 4 us
.param lsb = {1.8 / 1024}
.param vd = {(700 - 511) * lsb}

vdd vdd 0 pwl(0 0 0.2u {vdd})
vref vref_source 0 pwl(0 0 0.2u {vref})
vclk clock 0 pulse(0 {vdd} 0.3u 100p 100p 31.15n 62.5n)
vrst reset_n 0 pwl(0 0 0.51u 0 0.5101u {vdd})
vpd powerdown 0 pwl(0 0 2.2u 0 2.2001u {vdd})
vmode fast_mode 0 {vdd}
binp inp 0 v = 0.45 + vd / 2
binn inn 0 v = 0.45 - vd / 2

xfix vdd 0 vref_source inp inn clock reset_n powerdown fast_mode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid converter_fixture

.tran 10n 4u

.control
set num_threads=1
save i(vdd) i(vref)
run
let ivdd = -i(vdd)
let ivref = -i(vref)
wrdata supply.txt ivdd ivref
.endc
.end
