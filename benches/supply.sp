SkoLatchSAR supply and reference current over whole conversions

.include ip/sar_adc.spice
.include benches/converter_fixture.spice

.param lsb = {1.8 / 1024}
.param vd = {(700 - 511) * lsb}
.param period = {fast > 0.5 ? 1u : 8u}
.param stop = {1u + 3 * period + 0.1u}

vdd vdd 0 pwl(0 0 0.2u {vdd})
vref vref_source 0 pwl(0 0 0.2u {vref})
vclk clock 0 pulse(0 {vdd} 0.3u 100p 100p 31.15n 62.5n)
vrst reset_n 0 pwl(0 0 0.51u 0 0.5101u {vdd})
vpd powerdown 0 0
vmode fast_mode 0 {fast * vdd}
binp inp 0 v = 0.45 + vd / 2
binn inn 0 v = 0.45 - vd / 2

xfix vdd 0 vref_source inp inn clock reset_n powerdown fast_mode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid converter_fixture

.tran 10n {stop}

.control
set num_threads=1
save v(xfix.xadc.sample) i(vdd) i(vref)
run
let ivdd = -i(vdd)
let ivref = -i(vref)
wrdata supply.txt v(xfix.xadc.sample) ivdd ivref
.endc
.end
