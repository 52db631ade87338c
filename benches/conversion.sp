SkoLatchSAR whole conversion at a few DC inputs

.include ip/sar_adc.spice
.include benches/converter_fixture.spice

.param lsb = {1.8 / 1024}
.param period = {fast > 0.5 ? 1u : 8u}
.param vd1 = {(100 - 511) * lsb}
.param vd2 = {(600 - 511) * lsb}
.param vd3 = {(923 - 511) * lsb}

* beyond full scale, which must give 1023 and never a wrapped code
.param vd4 = 0.96

* inputs move halfway through each conversion, after its sampling
.param change1 = 1.5u
.param change2 = {change1 + period}
.param change3 = {change2 + period}
.param stop = {change1 + (fast > 0.5 ? 3 : 1) * period + 0.6u}

vdd vdd 0 pwl(0 0 0.2u {vdd})
vref vref_source 0 pwl(0 0 0.2u {vref})
vclk clock 0 pulse(0 {vdd} 0.3u 100p 100p 31.15n 62.5n)
vrst reset_n 0 pwl(0 0 0.51u 0 0.5101u {vdd})
vpd powerdown 0 0
vmode fast_mode 0 {fast * vdd}
vdiff diff 0 pwl(0 vd1 change1 vd1 {change1 + 10n} vd2 change2 vd2 {change2 + 10n} vd3 change3 vd3 {change3 + 10n} vd4)
binp inp 0 v = 0.45 + v(diff) / 2
binn inn 0 v = 0.45 - v(diff) / 2

xfix vdd 0 vref_source inp inn clock reset_n powerdown fast_mode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid converter_fixture

.tran 10n {stop}

.control
set num_threads=1
save v(valid) v(xfix.xadc.sample) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
run
linearize
wrdata codes.txt v(valid) v(xfix.xadc.sample) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
.endc
.end
