* the converter fixture with the 50 ohm reference source replaced by 1 mohm
.options method=gear reltol=1e-3

.subckt converter_fixture vdd vss vref_source inp inn clock reset_n powerdown fast_mode
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
* source impedances
rref vref_source vref 1e-3
rinp inp vinp 200
rinn inn vinn 200
rclk clock clk 50
rrst reset_n rst_n 50
rpd powerdown pd 50
rmode fast_mode mode 50

xadc vdd vss vref vinp vinn clk rst_n pd mode data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sar_adc

* one inverter on each output
xload9 vdd vss data9 converter_load
xload8 vdd vss data8 converter_load
xload7 vdd vss data7 converter_load
xload6 vdd vss data6 converter_load
xload5 vdd vss data5 converter_load
xload4 vdd vss data4 converter_load
xload3 vdd vss data3 converter_load
xload2 vdd vss data2 converter_load
xload1 vdd vss data1 converter_load
xload0 vdd vss data0 converter_load
xloadv vdd vss valid converter_load
.ends converter_fixture

.subckt converter_load vdd vss in
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends converter_load
