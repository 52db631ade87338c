.subckt dac_switch vdd vss d sample vref bot k=1

* sample delay
* the nor side takes the later copy so that the vss switch never closes ahead of the sample gate
XMI1P sampleb sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI1N sampleb sample vss vss sg13_lv_nmos w=0.15u l=0.13u
XMI2P sampled sampleb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI2N sampled sampleb vss vss sg13_lv_nmos w=0.15u l=0.13u

* vref gate, low only with d high, sample low and the vss switch open
XMA1P gatep d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMA2P gatep sampleb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMA3P gatep nopen vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMA1N gatep d nand1 vss sg13_lv_nmos w=0.6u l=0.13u
XMA2N nand1 sampleb nand2 vss sg13_lv_nmos w=0.6u l=0.13u
XMA3N nand2 nopen vss vss sg13_lv_nmos w=0.6u l=0.13u

* vss gate, high only with d low, sample low and the vref switch open
XMB1P nor1 d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB2P nor2 sampled nor1 vdd sg13_lv_pmos w=1u l=0.13u
XMB3P gaten pclosed nor2 vdd sg13_lv_pmos w=1u l=0.13u
XMB1N gaten d vss vss sg13_lv_nmos w=0.15u l=0.13u
XMB2N gaten sampled vss vss sg13_lv_nmos w=0.15u l=0.13u
XMB3N gaten pclosed vss vss sg13_lv_nmos w=0.15u l=0.13u

* interlock
XMC1P nopen gaten vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMC1N nopen gaten vss vss sg13_lv_nmos w=0.15u l=0.13u
XMC2P pclosed gatep vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMC2N pclosed gatep vss vss sg13_lv_nmos w=0.15u l=0.13u

* switches
* widths follow the bit weight down to the minimum, about 400 ohm each at the msb at ss and 1.08 V
XMP bot gatep vref vdd sg13_lv_pmos w={max(0.15u,k*20n)} l=0.13u ng={max(1,floor(k/128))}
XMN bot gaten vss vss sg13_lv_nmos w={max(0.15u,k*4n)} l=0.13u ng=1
.ends dac_switch
