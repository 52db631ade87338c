* one side of the dac as the top level wires it. array is the top plate at the capacitors, so that a
* bench can put an ammeter between it and top
.subckt dac_side vdd vss vin top array vcm vref sampbot sampbotb samptop samptopb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10

* bottom-plate gates
xsw0 vdd vss vin bot0 sampbot sampbotb sample_switch k=1
xsw1 vdd vss vin bot1 sampbot sampbotb sample_switch k=2
xsw2 vdd vss vin bot2 sampbot sampbotb sample_switch k=4
xsw3 vdd vss vin bot3 sampbot sampbotb sample_switch k=8
xsw4 vdd vss vin bot4 sampbot sampbotb sample_switch k=16
xsw5 vdd vss vin bot5 sampbot sampbotb sample_switch k=32
xsw6 vdd vss vin bot6 sampbot sampbotb sample_switch k=64
xsw7 vdd vss vin bot7 sampbot sampbotb sample_switch k=128
xsw8 vdd vss vin bot8 sampbot sampbotb sample_switch k=256
xsw9 vdd vss vin bot9 sampbot sampbotb sample_switch k=512
xsw10 vdd vss vin bot10 sampbot sampbotb sample_switch k=1

* bottom-plate drivers
xds0 vdd vss d0 sampbot vref bot0 dac_switch k=1
xds1 vdd vss d1 sampbot vref bot1 dac_switch k=2
xds2 vdd vss d2 sampbot vref bot2 dac_switch k=4
xds3 vdd vss d3 sampbot vref bot3 dac_switch k=8
xds4 vdd vss d4 sampbot vref bot4 dac_switch k=16
xds5 vdd vss d5 sampbot vref bot5 dac_switch k=32
xds6 vdd vss d6 sampbot vref bot6 dac_switch k=64
xds7 vdd vss d7 sampbot vref bot7 dac_switch k=128
xds8 vdd vss d8 sampbot vref bot8 dac_switch k=256
xds9 vdd vss d9 sampbot vref bot9 dac_switch k=512
xds10 vdd vss d10 sampbot vref bot10 dac_switch k=1

xdac vdd vss array bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 cdac

* top-plate switch, sized as in ip/sar_adc_netlist.py
xtop vdd vss top vcm samptop samptopb sample_switch k=4 lp=0.5u
.ends dac_side
