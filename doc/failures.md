# Design failures

Each note gives what failed in simulation or in the layout checks, its cause and the fix. Runs are schematic simulations unless a note says extracted.

## bias

**vcm at 0.15 V.** The 1:5 divider was connected the wrong way round, so vcm came out at vref/6. One unit now runs from vref and five to vss.

**vcm 1% low.** A PMOS power-down switch at the vref end of the divider added about 1 kohm in series and pulled vcm to 0.742 V. The switch is now an NMOS at the vss end, and vcm reads 0.750 V. In power-down vcm rests at vref with no current.

**icmp overshoot when cmp_en rises.** With a switch in series with the output, the mirror output device fell into triode while off, and its channel charge kicked the core at turn-on, so icmp ran 60% high for about 100 ns at ss_cold. A 1 pF capacitor on the mirror gate reduced the kick but slowed the power-down release from 217 to 384 ns. The outputs now have their own diode, whose current is steered to vdd while cmp_en is low, so the output devices go from cut-off straight to saturation.

**icmp mismatch of about 10% sigma.** The mirror devices were small (2u/2u NMOS, 2u/1u PMOS). Doubling both and repeating instances brought the sigma to about 4% (12 seeds at ss_cold).

**Bench overwrote a node voltage.** A vector named like a node (`let icmp = i(vicmp)`) replaced v(icmp) in the measurement. Vector names in the testbench now differ from node names.

**Reference 41% low at ss_cold.** A constant-gm current tracks mobility, so the comparator reference fell from 19.8 uA at tt to 11.8 uA at ss_cold. A cold branch now adds the gate voltage of XMv1 over two 24 kohm rppd units, a current that rises in the cold, to the constant-gm branch ahead of the comparator mirror, with a 150 fF cap_cmim setting the dominant pole of its local loop. The reference reads 19.5 uA at tt and 17.9 uA at ss_cold.

**Start-up bench with the wrong load.** The bias bench loaded icmp with a diode and tail of L = 0.5 um while the comparator's mirror has L = 1 um. It now loads icmp with the whole comparator core, tracking, and holds the tail current to the same settling band.

## cdac, sample_switch and dac_switch

**Sampling gate nearly off at mid-range.** At ss_cold the gate's Ron peaked at 9 kohm near 0.55 V, because the threshold is higher at minimum channel length. The gate now uses L = 0.35 um (NMOS) and 0.18 um (PMOS) and is wider, which gives 4 to 55 ohm on the MSB path at ss_cold.

**Delay spread set by capacitance.** The tracking-delay spread over 0 to 0.9 V stayed near 200 to 270 ps however wide the gate was made, because it comes from the switches' own voltage-dependent capacitance seen through the 200 ohm source. The gate was left at a 50 ohm Ron spread at ss_cold, which gives about -74 dB of third harmonic near Nyquist.

**Parameter named ln.** ngspice reads `ln` in an expression as the logarithm, so the deck failed with "Expression err: ln". The parameter was renamed.

**Slow transient from a fixed step.** `tran 20p` forced 20 ps steps and the sampling bench took over 8 minutes. Letting the step adapt brought it to under a minute.

**Operating point stalling at ff_cold.** The kit capacitor's 55 mohm internal resistor made gmin and source stepping take about 7 s an operating point. `abstol=1e-11` in the sampling bench cured it.

**Whole-converter runs too slow.** The first converter netlist had 707 transistors, 484 of them in the 22 bottom-plate switches with 22 devices each, and a 4 us conversion run took 7 minutes. Device evaluation took 88% of the time. The bottom-plate switch now uses 12 devices, with the break-before-make order set by the slow stacked side of its NAND and NOR gates, and its settling is unchanged (10.3 ns at ss_cold against 10.4).

**Top plate above vdd at the hot fast crossing.** With a top-plate attenuation of about 0.95, the first trial lifted the high plate to 1.18 V at ff, 105 C and 1.08 V, and the off top-plate switch leaked about 130 nA from it. The top_plates bench read a headroom of -98 mV and a droop of 32.8 LSB over one conversion, and dc_codes at that crossing was off by 3 LSB at both ends of the range. Each side now carries a 1.6 pF cap_cmim from the top plate to vss (attenuation near 0.59), and the top-plate switch is 4 um/0.5 um. The same bench reads 68.9 mV of headroom and 0.176 LSB of droop.

**Attenuation alone was not enough.** The planned 1 pF attenuation capacitor kept the plate 23 mV inside the rails, but the 16 um/0.18 um PMOS of the top-plate switch still leaked about 10 nA with the plate near 1.05 V, which gave 0.41 LSB of droop. A longer channel halves the off current for a given Ron and a larger capacitor lowers the plate, so both were taken.

**Dummies on the floating plate in the sampling bench.** The bench connected the top-plate switch's dummies to the plate, unlike the top level, and their gate leakage (about 0.47 nA) landed on the floating node. The bench now wires the switch as the top level does, with the dummies on vcm.

**Droop read from plate voltage depended on the time step.** At sub-nA currents the charge balance of the cap_cmim array moved with the transient's time step, so a droop read from the plate voltage came out anywhere from 0.14 to 0.24 LSB for the same circuit. The top_plates bench now integrates the charge that leaves each array and divides by the array capacitance from an AC run.

**Codes off by 2 LSB at the hot fast crossing.** At ff, 105 C, 1.08 V and bcs passives in fast mode, codes near both ends of the range and a quarter into it came out up to 2 LSB off, low below mid-scale and high above it (hot_codes, runs base_g0 to base_g3, every group 2 LSB, for example 7 for 9 and 990 for 988). Each off bottom-plate sampling gate leaks toward an input that has moved since sampling, 5.9 uA for the MSB gate with 0.9 V across it (run leak_hot_narrow), and the DAC switch that holds the plate turns that current into an error through its 255 ohm to vref or 421 ohm to vss, about 1.5 mV and 2.5 mV on the MSB plate against a 0.88 mV step of one LSB on each side. An ideal breaker in series with every bottom-plate sampling gate gave 0 LSB on the same inputs (breaker_g0), while an ideal reference source left 2 LSB (idealvref_g0), so neither the reference nor the top plates cause it. The DAC switches are now 80 nm a unit of weight on the vref side and 20 nm on the vss side, four and five times the former widths, which gives the MSB 64 and 83 ohm (leak_hot_wide). The hot_fast_codes row reads 1, 1, 0 and 1 LSB on its four groups (fix_hot_g0 to fix_hot_g3), and the 1 LSB left is the same leakage, because the breaker takes group 1 to 0 LSB with the wider switches too (breaker_wide_g1). What is left flows from vref through the 50 ohm reference source, which every plate at vref shares, so an ideal reference source with the wider switches gives 0 LSB on groups 0, 1 and 3 (idealvref_wide_g0, idealvref_wide_g1, idealvref_wide_g3), while switches twice as wide again still read 989 for 988 (wider_g0, `tests/cases/hot_codes/dac_switch_wider.spice`). The isolating runs use the scratch configuration `tests/cases/hot_codes.toml`, whose `-D dac_switch=tests/cases/hot_codes/dac_switch_narrow.spice` gives the former switch. At that crossing the wider switches raise the supply current from 228.5 to 229.2 uA and the power-down current from 1.96 to 2.03 uA (narrow_supply_hot, fix_supply_hot, narrow_powerdown_hot, fix_powerdown_hot), and the DAC now settles in 5.0 ns at ss_hot against 12.7 ns in the sign-off run of 2026-12-24 (fix_sampling_ss_hot).

## comparator_core and phase_gen

**No regeneration after phi1 fell.** The cross-coupled pair (2u/0.5u) had to carry the whole tail, which pulled the storage nodes to 0.33 V and put the input pair in triode, so R- came out positive. The cross-coupled pair is now 4u/0.13u and the switched diodes 13u/0.13u, which keeps the input pair saturated down to ss_cold.

**Negative track conductance.** With a larger diode load, the drop across the shared 8u supply switch handed the track current to the cross-coupled pair. The switch is now 32u in 8 fingers.

**Slow second latch.** Heavy SR write gates (6u) and weak 2u inputs gave a 1.6 ns decision and a late window edge. The write gates are now 3u, the inputs 3u/0.2u and the SR hold PMOS 1u.

**set_window aborted at ss_cold.** A hit right at a window edge left the SR latch undecided. An undecided SR output now counts as an upset, and only the reference run without a hit must resolve.

**set_window took 631 s at ss_hot in slow mode.** A 100 ps maximum step over the 312 ns before the strobe caused it. The maximum step is now 1 ns, with the hit's PWL breakpoints keeping the pulse resolved, and the run takes 216 s.

**Second-latch scan too narrow.** The first scan of lp and ln looked only near the rise of phi2, so it never tested the decided latch. The candidates now span the whole phi2 pulse.

**Control-language traps.** `<` and `>` are redirections in ngspice control, `gt` is an operator name, and `{fast}` inside a quoted `.param` fails. The benches use the `lt` and `gt` operators and `.param fastmode={fast}`.

**Critical time over the schematic budget at the slow corners.** With the real bias the comparator reference falls to 11.8 uA at ss_cold, 41% below tt, because a constant-gm reference tracks mobility. The critical time came out at 1.87 ns at ss_cold and 1.57 ns at ss_hot against the 1.5 ns schematic budget of SkoLatchSAR architecture (Budgets) (the locked limit of 2 ns is met), and tau+ at 109 ps against 100 ps. Four attempts were recorded at ss_cold (fast mode, sp pulled up at +17.6 mV): a wider diode load with a 283 ps gap gave 2.12 ns, the 13u diode load with a 4.9:1 mirror 2.05 ns, a wider second-latch enable and inputs 1.93 ns, and a 190 ps gap 1.87 ns, which is the design now. A wider diode load met tau+ but raised tau- to 199 ps and widened the window. The comparator's share of the supply budget was then raised to 170 uA at tt, and three more attempts followed, each with the estimated wire loads of the time. A cold branch in the bias (the gate voltage of a near-weak-inversion NMOS over two rppd units, summed into the comparator mirror) with a 6:1 tail gave 1.40 ns at ss_cold and 1.45 ns at ss_hot, inside the budget by 47 ps. A shorter gap (phi1 inverter NMOS from 1.5 to 3 um) cut the gap at ss_hot from 194 to 167 ps but the phi1b-to-phi2 nonoverlap from 41 to 4.8 ps, because both come from the same phi1 edge, so the phase generator was left alone. A 7.75:1 tail gave 1.41 ns at ss_hot but a comparator current of 171.4 uA at tt, over its 170 uA share. The design now runs a 7.5:1 tail, 1.42 ns at ss_hot and 1.38 ns at ss_cold with the estimated loads.

**Bistable phase generator.** phi1b = nand(not strobe, phi2b) together with phi2 = nor(phi1, pulse end) formed a loop that could hold phi2 high with the strobe low. The strobe now gates phi2 through nand(strobe, delayed strobe).

**set_window measures out of interval.** The stop time was written with 17 digits and fell past the last time point. It is now written with 7 digits and the measures end 10 ps before it.

**Comparator current over budget.** A 5:1 mirror on the 19.8 uA reference, with the latch switching, gave 120.7 uA at tt. The mirror is now 4.9:1 (118.8 uA).

**Offset sigma over the limit at 105 C.** At ff, 1.08 V, 105 C with bcs passives, the 30 seeded samples of comparator_offset in fast mode gave 4.64 mV on the schematic against the 4 mV limit, while CI ran the row only at tt and ss_cold. Runs at that crossing on the schematic named the loads. With mismatch left on in one group of devices at a time (`mm_ok=0` on the rest, 30 samples each), the cross-coupled load alone gave 5.25 mV, the input pair 2.46 mV, the diode load 1.68 mV and the second latch 1.05 mV. With every mismatch off, 2 nm more channel length on one device moved the offset by 2.15 mV for XMx1, 1.25 mV for XMd1, 0.47 mV for XMip and 0.21 mV for XM1. The kit draws its 2 nm length spread once per device whatever its width, which is 1.5% of the current of a 0.13 um load, and the input pair then ran at a gm/Id of only 8.3 V^-1 (0.65 mS at 78 uA), so every load's current error reached the input several times over. The fix raises the pair's gm and lengthens the cross-coupled load. The pair is now 24u/0.5u (gm/Id 12.2 V^-1 there), which divides every load term by 1.5, and it is drawn as shared-drain doublets, so its drain area on sp and sn is that of the old pair. The cross-coupled load is 6u/0.16u in two fingers on one drain and the diode load 15u. With every mismatch off, 2 nm more length now moves the offset by 0.66 mV for XMx1 and 0.88 mV for XMd1. On the extracted core at the crossing, 90 samples give 2.52 mV and the 30 samples of the row 2.08 mV. The cost is tau+ of 110 ps and tau- of 208 ps at ss_hot, over the budgets of 100 and 200 ps, while the critical time stays at 1.45 ns. Attempts that were not kept: the old pair with a longer cross-coupled load (6u/0.16u, 7u/0.2u) gave 3.67 and 3.70 mV with critical times of 1.48 and 1.56 ns at ss_hot (schematic, 30 samples). The new pair with a 4u cross-coupled load gave 3.32 mV and 1.18 ns, but the storage nodes fell to 0.44 V in regeneration, where the wide pair leaves saturation, and tau- read 317 ps. The new pair with a 5u/0.13u cross-coupled load and a 14u diode load kept tau+ and tau- inside their budgets (99.8 and 190 ps at ss_hot, extracted) and gave 3.29 mV over 90 samples on the schematic and 3.33 mV on the extracted core, but 4.13 mV on the 30 samples of the row, so it had no margin. A 5.5u/0.15u load gave 3.05 mV over 90 extracted samples.

## comparator_core layout

**Via pads under minimum area.** Square 0.29 um pads failed M1.d to M4.d. They are now 0.29 um by 0.5 um.

**Metal1 notch.** A 0.29 um pad stood 5 nm past a 0.28 um source bar and failed M1.b. The bar is now 0.29 um wide.

**Metal2 spacing at the cell edge.** The vss edge strap sat 0.155 um from a device pad and failed M2.b. It now sits one column further out.

**Storage-node wiring four times the estimate.** The first draw gave about 16 fF on sp, because every preamp net shared one channel and long verticals ran beside inp, vsw and phi1b. Moving tail and the inputs to their own channel and vsw, phi1b and t2 to bars along the rows brought sp to 9.6 fF, but extracted at ss_cold the first cut's core then gave a critical time of 2.03 ns and a tau- of 212 ps. Placing the second-latch inputs beside the loads, sharing columns in the cross-coupled pairs, routing verticals on Metal3 and dropping the vss shield between lp and ln brought sp and sn to 6.2 fF and lp and ln to 4.1 fF. About 4 fF of the sp figure lies inside the kit's transistor cells (drain strips beside their sources and gate poly) and scales with the device widths.

**Two nets in one column.** Load and input verticals on the same metal could land in the same column and short in LVS. The load columns are now chosen clear of the input pair's drain columns, and a later wire that would share a Metal3 column moves up to Metal5.

**Gate contact beside a supply strip.** A gate contact drawn below the fingers broke the Metal1 spacing rule next to a source strip on a supply. Those gate contacts now sit on the drain-side column.

**Two long Metal5 runs side by side.** The lp trunk beside the phi2b trunk added about 0.9 fF to lp. XMt2a's gates moved to its middle columns, which removed the trunk.

**Shorts from a Metal5 escape.** A wire taken up to Metal5 ran into a hold capacitor's Metal5 connection and shorted qp, qn and wp in LVS. The write enables moved into the reset row, which leaves only the drain wire going up.

**Metal4 pad against a track.** Dropping the latch channel's margin put a Metal4 via pad against the lp track, a DRC failure and an LVS short. The margin was restored.

**Input pair drains doubled the storage-node capacitance budget.** The first draw of the 24u pair put each 4u finger on its own drain in the common-centroid row, 8.2 pm2 of n+ on each storage node against the 4.6 pm2 of the schematic, and the 19 um row stretched the sp and sn tracks to 9.9 fF. Extracted at ss_hot, tau+ read 113 ps and tau- 219 ps against budgets of 100 and 200 ps. The pair is now eight 3u fingers in four two-finger groups a side (A B B A B A A B), each group on one drain and every source strip shared, so the drains are 4.6 pm2, the row is 14.4 um and the tracks 7.9 fF. With the 5u/0.13u cross-coupled load of that draw, tau+ and tau- at ss_hot came to 99.8 and 190 ps.

## whole converter

**Whole-converter runs still too slow.** With reltol 1e-4, dc_codes (nine conversions) took 11.9 minutes at tt, because each strobe and each DAC step costs 200 to 280 time points of 5 to 10 ps. The whole-converter decks now set reltol 1e-3, which halves the time points. At tt the nine codes of dc_codes were the same in both runs, and dc_codes takes 6 to 7.5 minutes of CPU at each corner.

## model, logic and flow

**Strobe gate timed against the wrong edge.** OpenSTA warns that the strobe gate's input is not a valid endpoint (STA-1551) for the two multicycle paths in `flow/sar_logic.sdc`, but it applies them. With the lines removed, the gate's data check was made against the wrong clock edge and the slow corner showed -32.8 ns of setup slack. Both lines are kept, and the warning is expected.

**Logic bench figure check too loose.** `benches/logic.sh` checked the log for `failures = [0-9]*`, which also matched a line with no number. The pattern now requires a digit, and a test feeds it a garbled line.

**Model bench without a mismatch seed.** signoff sets SIGNOFF_SEED to an empty string in runs without mismatch samples, and the model bench read it as a number and stopped. An empty seed now means seed 1.

**Tracking delay without effect in the model.** The model held its input flat after the last update. The SNDR bench updates the sine every 2 ns and the tracking delay is at most 258 ps, so every sample took the held value, and a run with every delay set to zero gave the same SNDR and SFDR. Input updates 5 ns or less apart are now taken as one waveform and continued along the last segment for one update interval, while updates further apart stay steps. A ramp test holds the delay to 10 LSB per ns.

**Model's upset window short after regeneration.** At ss_cold, fast mode, 0.05 pC at 17.6 mV, the model's upset window ended 0.26 ns after the phi1 edge and the extracted core's 0.61 ns after it, so the model's window was 29.5% short, on the unsafe side (24% at 35.2 mV). The model regenerated its storage node with the whole tail current and without bound, so no late hit could reverse it. On the transistors the rails clip sp and sn, a hit reverses them for a few hundred picoseconds, and the second latch, still resolving until the hand-off, follows. The model now clips its node at the settled swing of sp against sn (cmp_sat, 0.70 V at ss_cold), and its regeneration current is the storage capacitance times the nodes' slew while they part (49 uA at ss_cold against the 120 uA tail, because the input pair still takes part of the tail). Both come from the decision runs of `model/params.py` at each corner. In runs of the model alone at that point (critical_time's model_window with the ss_cold parameter files before and after the change, 2026-12-25), the slew current moves the late edge from +0.264 to +0.389 ns and the clip leaves it there, while at 0.1 pC the clip alone moves it from +0.427 to +0.505 ns. The model_window bench now compares the widths of the two windows over 0.01 to 0.1 pC and three inputs at every corner.

**Model's upset window early and missing at small charges.** With the clip and the slew current in place, the model_window run at ff_cold, fast mode (mw_ff_cold_f1, 2026-12-25, extracted core) found a core window of -0.057 to +0.132 ns after the phi1 edge at 0.01 pC and 20.6 mV, and none in the model, so the row read 100%. At every corner both edges of the model's windows lay 0.1 to 0.2 ns before the core's. The model regenerated from the phi1 edge, while the core's nodes take about 200 ps longer to start growing: in the decision run at 0.9 mV (model_params bench, ff_cold) they reach 5 mV 234 ps after the edge, where the model reached it after 63 ps. Three changes were compared with the recorded core windows of all four corners, by runs of the model alone. A delay during which the node keeps tracking at tau+ gave a worst error of 28.7% (ss_cold). A delay during which the node integrates without loss gave 38% (0.01 pC at 20.6 mV, ss_cold), because it reaches 50 mV at 17.6 mV far sooner than the core (55 ps against 157 ps at ff_cold). The change kept is a release phase, in which the node relaxes with its own time constant before it regenerates. Its delay and time constant are fitted to both crossings of the decision runs (202 to 311 ps and 132 to 260 ps over the corners). The model_window runs of 2026-12-25 with it (mw2_*) gave worst errors of 15.2% (tt), 16.9% (ss_hot), 25.4% (ss_cold), 13.2% (ff_cold) and 25.5% (ss_cold, slow mode). The remaining error is at 0.05 and 0.1 pC, where the core's window on sp is wider than its window on sn and the model follows the sn window.

**Model's window short for hits that pull a node up.** After the input pair was widened, the model's error at ss_cold on the schematic rose from 18.5% to 23.6% (set_window) and from 24.3% to 27.9% (model_window), near the 30% rows. The model followed the core's windows for down hits within about 5%, but the core's window for up hits opened about 0.2 ns sooner. A run at ss_cold showed why. An up hit 0.6 ns before the phi1 edge lifted sp from 0.47 V to 1.32 V, above the supply, the PMOS loads turned off, and sp came back only at the input device's current (about 0.85 V/ns), so sp - sn was still +0.36 V at the edge. A down hit on sn at the same time pulled sn only to 0.30 V, because the diode load pulls it back hard. The model now steps sp and sn apart before the latch starts. A node pushed up is restored at no more than cmp_up_current and held past the supply by cmp_up_conductance, and a node pushed down stays within cmp_down_peak. The four are measured per corner by `model/params.py` from an up hit on sp and a down hit on sn. The errors at ss_cold on the schematic fell to 3.3% (set_window) and 14.1% (model_window).

**model_window too slow for a CI run.** The first version of the bench took 433 s of CPU for one charge at one corner, and the version with guided searches took 550 s for ss_cold in both modes (185 core simulations each, mw_ss_cold_base). Each core simulation spent 0.5 s of its 1.3 s reading and expanding the netlist. The bench now keeps one ngspice session per input and alters the hit source between transients, finds core edges to 20 ps on windows of 0.8 ns or more, and lets the slow mode's bias settle with steps of up to 4 ns. At ss_cold, 0.05 pC and 5.2 mV, the session and the longer step left both edges of the sp window unchanged to 2.5 ps in either mode. A corner and mode now takes 120 to 175 s of CPU.

## upset sweep and noise check

**Top-plate hits delivered too little charge.** The hits were `exp` sources in a whole-converter deck with a 10 ns maximum time step, and the solver stepped over most of each 200 ps pulse, so a floating plate moved 1.5 mV instead of 24 mV. The hit is now a PWL subcircuit whose points are all breakpoints, and the post-processing checks that its area is 0.1 pC.

**Hit at the end of sampling landed after the switch opened.** The hit meant for the end of sampling came 3.5 ns after the top-plate switch opened, which the 10 ns output grid hid. The output grid is now 1 ns, and the hit sits just before the switch opens.

**Noise seed unchanged between runs.** `signoff sim --seed` leaves the header's `.option seed` alone, and ngspice keeps the first seed option that it reads, so two seeds would have been the same run. The probit bench takes its seed as an argument and writes `.option seed=N` ahead of the header.

**A dry run wrote the sweep table.** The recipe line that held `$(MAKE)` also ran the table generator, so `make -n sweep` wrote a partial table. The recipe is split, so that only the sub-make line holds `$(MAKE)`.

**Probit levels too far apart.** The first input levels were 0.3 mV apart with 48 decisions each, the outer levels gave all zeros or all ones, and the standard error was 9%. The levels are now 0.2 mV apart with 96 decisions each (5.5%).

**Tail reference upset window of 3.2 ns.** The sweep found that a 0.1 pC hit pulling icmp down upsets the decision within 2.5 ns at tt and 3.2 ns at ss_cold. icmp falls from 0.42 V to below 0 V and is still at 0.29 V 3 ns later, the tail current stops, and the SR latch keeps the previous decision. The core now carries 1 pF of cap_cmim from icmp to its own vss, drawn below its bottom rail, so 0.1 pC moves icmp by about 0.1 V. Scratch runs with 0.5 to 4 pF on the extracted core found no upset on icmp, and the recorded sweep with 1 pF finds none in either polarity.

**Core current average over one time point.** With 1 pF on icmp the slow-mode run at ss_cold took 1 ns steps in the idle stretch before the strobe, so the 2 ns average of the core current held a single point and ngspice refused it. The model's parameter run then averaged over 20 ns in slow mode, and the model run of `make sweep` at ss_cold in slow mode was repeated with the fix. The average has since gone, because the model's regeneration current now comes from the storage nodes' slew and not from the core's supply current.
