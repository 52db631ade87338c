# Design failures

Each note gives what failed in simulation, its cause and the fix. All runs are schematic simulations.

## bias

**vcm at 0.15 V.** The 1:5 divider was connected the wrong way round, so vcm came out at vref/6. One unit now runs from vref and five to vss.

**vcm 1% low.** A PMOS power-down switch at the vref end of the divider added about 1 kohm in series and pulled vcm to 0.742 V. The switch is now an NMOS at the vss end, and vcm reads 0.750 V. In power-down vcm rests at vref with no current.

**icmp overshoot when cmp_en rises.** With a switch in series with the output, the mirror output device fell into triode while off, and its channel charge kicked the core at turn-on, so icmp ran 60% high for about 100 ns at ss_cold. A 1 pF capacitor on the mirror gate reduced the kick but slowed the power-down release from 217 to 384 ns. The outputs now have their own diode, whose current is steered to vdd while cmp_en is low, so the output devices go from cut-off straight to saturation.

**icmp mismatch of about 10% sigma.** The mirror devices were small (2u/2u NMOS, 2u/1u PMOS). Doubling both and repeating instances brought the sigma to about 4% (12 seeds at ss_cold).

**Bench overwrote a node voltage.** A vector named like a node (`let icmp = i(vicmp)`) replaced v(icmp) in the measurement. Vector names in the testbench now differ from node names.
