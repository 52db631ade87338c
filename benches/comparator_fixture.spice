* the comparator core as the converter sees it: bias, phase generator, source and output loads.
* vddc feeds the core alone and vddp the phase generator, so a bench can measure each
.subckt comparator_fixture vdd vddc vddp vss vref_source pd_source en_source strobe_source sample_source
+ inp_source inn_source icmp_bias icmp outp outn

* source impedances
rref vref_source vref 50
rpd pd_source pd 50
ren en_source cmp_en 50
rstb strobe_source strobe 50
rsmp sample_source sample 50
rinp inp_source inp 200
rinn inn_source inn 200

* top plates of the dac
XCtp inp vss cap_cmim w=52u l=52u
XCtn inn vss cap_cmim w=52u l=52u

* bias with its icmp output brought out, so a bench can measure the reference
xbias vdd vss pd cmp_en vref icmp_bias vcm bias
xphase vddp vss strobe sample phi1 phi1b phi2 phi2b samp_top samp_topb samp_bot samp_botb phase_gen
x1 vddc vss inp inn icmp phi1 phi1b phi2 phi2b outp outn comparator_core

* sampling loads: two top-plate switches, 22 bottom-plate switches and 22 dac_switch inputs
XCst samp_top vss cap_cmim w=5.7u l=5.7u
XCstb samp_topb vss cap_cmim w=6.8u l=6.8u
XCsb samp_bot vss cap_cmim w=46.8u l=46.8u
XCsbb samp_botb vss cap_cmim w=45.4u l=45.4u

* each output drives one inverter and about 10 fF
XMlp1 lop outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMln1 lop outp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlp2 lon outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMln2 lon outn vss vss sg13_lv_nmos w=0.5u l=0.13u
XCop outp vss cap_cmim w=2.5u l=2.5u
XCon outn vss cap_cmim w=2.5u l=2.5u
.ends comparator_fixture
