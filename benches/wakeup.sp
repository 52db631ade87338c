SkoLatchSAR first code after power-down release

.include ip/sar_adc.spice
.include benches/converter_fixture.spice

* powered down through the supply ramp, released at 2 us
.param lsb = {1.8 / 1024}
.param vd = {(700 - 511) * lsb}
.param release = 2u
.param stop = {release + 2.1u}

vdd vdd 0 pwl(0 0 0.5u {vdd})
vref vref_source 0 pwl(0 0 0.5u {vref})
vclk clock 0 pulse(0 {vdd} 0.6u 100p 100p 31.15n 62.5n)
vrst reset_n 0 pwl(0 0 0.81u 0 0.8101u {vdd})
vpd powerdown 0 pwl(0 0 0.2u {vdd} release {vdd} {release + 100p} 0)
vmode fast_mode 0 {fast * vdd}
binp inp 0 v = 0.45 + vd / 2
binn inn 0 v = 0.45 - vd / 2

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
