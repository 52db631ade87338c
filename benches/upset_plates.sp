SkoLatchSAR whole conversions with 0.1 pC hits on the top plates and vcm

.include ip/sar_adc.spice
.include benches/converter_fixture.spice

* code 600, centred between its transitions
.param lsb = {1.8 / 1024}
.param vd = {(600 - 511) * lsb}

* the hit of the critical-time bench (10 ps rise, 200 ps fall) as points scaled to exactly 0.1 pC.
* an exp source would be stepped over at the converter's 10 ns time step and deliver a fraction of
* its charge, whereas every pwl point is a breakpoint
.subckt hit node sink t0=1
ihit node sink pwl(0 0 {t0} 0 {t0+2.5p} 0.10887m {t0+5p} 0.19230m {t0+7.5p} 0.25595m {t0+10p} 0.30419m
+ {t0+15p} 0.36743m {t0+20p} 0.40126m {t0+30p} 0.42286m {t0+40p} 0.41738m {t0+50p} 0.40260m
+ {t0+65p} 0.37598m {t0+80p} 0.34937m {t0+100p} 0.31626m {t0+125p} 0.27911m {t0+150p} 0.24632m
+ {t0+200p} 0.19183m {t0+250p} 0.14940m {t0+300p} 0.11635m {t0+400p} 0.07057m {t0+500p} 0.04280m
+ {t0+600p} 0.02596m {t0+800p} 0.00955m {t0+1000p} 0.00351m {t0+1200p} 0.00129m {t0+1600p} 0.00017m
+ {t0+2000p} 0.00002m {t0+2400p} 0)
.ends hit

vdd vdd 0 pwl(0 0 0.2u {vdd})
vref vref_source 0 pwl(0 0 0.2u {vref})
vclk clock 0 pulse(0 {vdd} 0.3u 100p 100p 31.15n 62.5n)
vrst reset_n 0 pwl(0 0 0.51u 0 0.5101u {vdd})
vpd powerdown 0 0
vmode fast_mode 0 {vdd}
vinp inp 0 {0.45 + vd / 2}
vinn inn 0 {0.45 - vd / 2}

xfix vdd 0 vref_source inp inn clock reset_n powerdown fast_mode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid converter_fixture

* one conversion a microsecond. sample falls about 1.5 ns past x.300 us from 1.3 us on, and the
* top-plate switch opens within the next nanosecond. conversions 1 and 11 are not hit
* top_p down in sampling, 150 ns before it ends
xhit2 xfix.xadc.top_p 0 hit t0=2.155u
* top_p down as the top-plate switch opens, so that part of the charge still reaches vcm
xhit3 xfix.xadc.top_p 0 hit t0=3.3012u
* top_p down after the first trial, ahead of the msb decision
xhit4 xfix.xadc.top_p 0 hit t0=4.315u
* top_p down ahead of the sixth decision
xhit5 xfix.xadc.top_p 0 hit t0=5.6275u
* top_p down ahead of the lsb decision
xhit6 xfix.xadc.top_p 0 hit t0=6.8775u
* top_p up after the first trial
xhit7 vdd xfix.xadc.top_p hit t0=7.315u
* top_n down and up after the first trial
xhit8 xfix.xadc.top_n 0 hit t0=8.315u
xhit9 vdd xfix.xadc.top_n hit t0=9.315u
* vcm down as the top-plate switches open
xhit10 xfix.xadc.vcm 0 hit t0=10.3012u

* a 1 ns output grid for the plate step; the internal step stays at most 10 ns as in the other
* whole-converter benches
.tran 1n 12u 0 10n

.control
set num_threads=1
save v(valid) v(xfix.xadc.sample) v(xfix.xadc.strobe) v(xfix.xadc.top_p) v(xfix.xadc.top_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
run
linearize
wrdata plates.txt v(valid) v(xfix.xadc.sample) v(xfix.xadc.strobe) v(xfix.xadc.top_p) v(xfix.xadc.top_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
.endc
.end
