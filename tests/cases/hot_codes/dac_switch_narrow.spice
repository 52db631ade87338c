* the DAC switch as it was before the MSB widening, for comparison runs
.subckt dac_switch vdd vss d sample vref bot k=1

* sample inverter
XMIP sampleb sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN sampleb sample vss vss sg13_lv_nmos w=0.15u l=0.13u

* vref gate, nand of d and sampleb
* the stacked pull-down is slow, so the vss switch has opened before the vref switch closes
XMA1P gatep d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMA2P gatep sampleb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMA1N gatep d nand1 vss sg13_lv_nmos w=0.2u l=0.13u
XMA2N nand1 sampleb vss vss sg13_lv_nmos w=0.2u l=0.13u

* vss gate, nor of d and sample
* the stacked pull-up is slow, so the vref switch has opened before the vss switch closes
XMB1P nor1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMB2P gaten sample nor1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMB1N gaten d vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB2N gaten sample vss vss sg13_lv_nmos w=0.3u l=0.13u

* switches
* widths follow the bit weight down to the minimum, about 400 ohm each at the msb at ss and 1.08 V
XMP bot gatep vref vdd sg13_lv_pmos w={max(0.15u,k*20n)} l=0.13u ng={max(1,floor(k/128))}
XMN bot gaten vss vss sg13_lv_nmos w={max(0.15u,k*4n)} l=0.13u ng=1
.ends dac_switch
