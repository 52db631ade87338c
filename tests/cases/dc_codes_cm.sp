SkoLatchSAR DC codes at an input common mode of {cm}, for the crossings runs

.include ip/sar_adc.spice
.include benches/converter_fixture.spice

* code centres inside 0 to 0.9 V on each input at common modes of 0.40 to 0.50 V
.param lsb = {1.8 / 1024}
.param vd0 = {(60 - 511) * lsb}
.param vd1 = {(170 - 511) * lsb}
.param vd2 = {(290 - 511) * lsb}
.param vd3 = {(410 - 511) * lsb}
.param vd4 = {(514 - 511) * lsb}
.param vd5 = {(630 - 511) * lsb}
.param vd6 = {(750 - 511) * lsb}
.param vd7 = {(870 - 511) * lsb}
.param vd8 = {(960 - 511) * lsb}

.param period = {fast > 0.5 ? 1u : 8u}
.param t1 = {1.5u}
.param t2 = {t1 + period}
.param t3 = {t2 + period}
.param t4 = {t3 + period}
.param t5 = {t4 + period}
.param t6 = {t5 + period}
.param t7 = {t6 + period}
.param t8 = {t7 + period}
.param stop = {t8 + 1.5u}

vdd vdd 0 pwl(0 0 0.2u {vdd})
vref vref_source 0 pwl(0 0 0.2u {vref})
vclk clock 0 pulse(0 {vdd} 0.3u 100p 100p 31.15n 62.5n)
vrst reset_n 0 pwl(0 0 0.51u 0 0.5101u {vdd})
vpd powerdown 0 0
vmode fast_mode 0 {fast * vdd}
vdiff diff 0 pwl(0 vd0 t1 vd0 {t1 + 10n} vd1 t2 vd1 {t2 + 10n} vd2 t3 vd2 {t3 + 10n} vd3 t4 vd3 {t4 + 10n} vd4
+ t5 vd4 {t5 + 10n} vd5 t6 vd5 {t6 + 10n} vd6 t7 vd6 {t7 + 10n} vd7 t8 vd7 {t8 + 10n} vd8)
binp inp 0 v = {cm} + v(diff) / 2
binn inn 0 v = {cm} - v(diff) / 2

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
