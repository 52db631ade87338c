# Design failures

Each note gives what failed in simulation, its cause and the fix. All runs are schematic simulations.

## bias

**vcm at 0.15 V.** The 1:5 divider was connected the wrong way round, so vcm came out at vref/6. One unit now runs from vref and five to vss.

**vcm 1% low.** A PMOS power-down switch at the vref end of the divider added about 1 kohm in series and pulled vcm to 0.742 V. The switch is now an NMOS at the vss end, and vcm reads 0.750 V. In power-down vcm rests at vref with no current.

**icmp overshoot when cmp_en rises.** With a switch in series with the output, the mirror output device fell into triode while off, and its channel charge kicked the core at turn-on, so icmp ran 60% high for about 100 ns at ss_cold. A 1 pF capacitor on the mirror gate reduced the kick but slowed the power-down release from 217 to 384 ns. The outputs now have their own diode, whose current is steered to vdd while cmp_en is low, so the output devices go from cut-off straight to saturation.

**icmp mismatch of about 10% sigma.** The mirror devices were small (2u/2u NMOS, 2u/1u PMOS). Doubling both and repeating instances brought the sigma to about 4% (12 seeds at ss_cold).

**Bench overwrote a node voltage.** A vector named like a node (`let icmp = i(vicmp)`) replaced v(icmp) in the measurement. Vector names in the testbench now differ from node names.

## cdac, sample_switch and dac_switch

**Sampling gate nearly off at mid-range.** At ss_cold the gate's Ron peaked at 9 kohm near 0.55 V, because the threshold is higher at minimum channel length. The gate now uses L = 0.35 um (NMOS) and 0.18 um (PMOS) and is wider, which gives 4 to 55 ohm on the MSB path at ss_cold.

**Delay spread set by capacitance.** The tracking-delay spread over 0 to 0.9 V stayed near 200 to 270 ps however wide the gate was made, because it comes from the switches' own voltage-dependent capacitance seen through the 200 ohm source. The gate was left at a 50 ohm Ron spread at ss_cold, which gives about -74 dB of third harmonic near Nyquist.

**Parameter named ln.** ngspice reads `ln` in an expression as the logarithm, so the deck failed with "Expression err: ln". The parameter was renamed.

**Slow transient from a fixed step.** `tran 20p` forced 20 ps steps and the sampling bench took over 8 minutes. Letting the step adapt brought it to under a minute.

**Operating point stalling at ff_cold.** The kit capacitor's 55 mohm internal resistor made gmin and source stepping take about 7 s an operating point. `abstol=1e-11` in the sampling bench cured it.

**Whole-converter runs too slow.** The first converter netlist had 707 transistors, 484 of them in the 22 bottom-plate switches with 22 devices each, and a 4 us conversion run took 7 minutes. Device evaluation took 88% of the time. The bottom-plate switch now uses 12 devices, with the break-before-make order set by the slow stacked side of its NAND and NOR gates, and its settling is unchanged (10.3 ns at ss_cold against 10.4).

## comparator_core and phase_gen

**No regeneration after phi1 fell.** The cross-coupled pair (2u/0.5u) had to carry the whole tail, which pulled the storage nodes to 0.33 V and put the input pair in triode, so R- came out positive. The cross-coupled pair is now 4u/0.13u and the switched diodes 13u/0.13u, which keeps the input pair saturated down to ss_cold.

**Negative track conductance.** With a larger diode load, the drop across the shared 8u supply switch handed the track current to the cross-coupled pair. The switch is now 32u in 8 fingers.

**Slow second latch.** Heavy SR write gates (6u) and weak 2u inputs gave a 1.6 ns decision and a late window edge. The write gates are now 3u, the inputs 3u/0.2u and the SR hold PMOS 1u.

**set_window aborted at ss_cold.** A hit right at a window edge left the SR latch undecided. An undecided SR output now counts as an upset, and only the reference run without a hit must resolve.

**set_window took 631 s at ss_hot in slow mode.** A 100 ps maximum step over the 312 ns before the strobe caused it. The maximum step is now 1 ns, with the hit's PWL breakpoints keeping the pulse resolved, and the run takes 216 s.

**Second-latch scan too narrow.** The first scan of lp and ln looked only near the rise of phi2, so it never tested the decided latch. The candidates now span the whole phi2 pulse.

**Control-language traps.** `<` and `>` are redirections in ngspice control, `gt` is an operator name, and `{fast}` inside a quoted `.param` fails. The benches use the `lt` and `gt` operators and `.param fastmode={fast}`.

**Critical time over the schematic budget at the slow corners.** With the real bias the comparator reference falls to 11.8 uA at ss_cold, 41% below tt, because a constant-gm reference tracks mobility. The critical time came out at 1.87 ns at ss_cold and 1.57 ns at ss_hot against the 1.5 ns schematic budget of SkoLatchSAR architecture (Budgets) (the locked limit of 2 ns is met), and tau+ at 109 ps against 100 ps. Four attempts were recorded at ss_cold (fast mode, sp pulled up at +17.6 mV): a wider diode load with a 283 ps gap gave 2.12 ns, the 13u diode load with a 4.9:1 mirror 2.05 ns, a wider second-latch enable and inputs 1.93 ns, and a 190 ps gap 1.87 ns, which is the design now. A wider diode load met tau+ but raised tau- to 199 ps and widened the window. The remaining lever is a comparator reference that holds its current at ss_cold, which is listed in `signoff/pending`.

**Bistable phase generator.** phi1b = nand(not strobe, phi2b) together with phi2 = nor(phi1, pulse end) formed a loop that could hold phi2 high with the strobe low. The strobe now gates phi2 through nand(strobe, delayed strobe).

**set_window measures out of interval.** The stop time was written with 17 digits and fell past the last time point. It is now written with 7 digits and the measures end 10 ps before it.

**Comparator current over budget.** A 5:1 mirror on the 19.8 uA reference, with the latch switching, gave 120.7 uA at tt. The mirror is now 4.9:1 (118.8 uA).

## whole converter

**Whole-converter runs still too slow.** With reltol 1e-4, dc_codes (nine conversions) took 11.9 minutes at tt, because each strobe and each DAC step costs 200 to 280 time points of 5 to 10 ps. The whole-converter decks now set reltol 1e-3, which halves the time points. At tt the nine codes of dc_codes were the same in both runs, and dc_codes takes 6 to 7.5 minutes of CPU at each corner.
