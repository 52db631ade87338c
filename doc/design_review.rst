Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. Each row gives the failing case that a reviewer worked through, its severity, the fix taken into the plan, and the test or run that covers it now. A run named as pending has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow mode with the tail current divided by 8 cuts the gain ahead of the second latch 15 to 70 times, so offset sigma reaches 16 to 80 mV, the critical time 4.5 to 6 ns at ss_cold, and the first code 8.25 us.
     - serious
     - Slow mode runs the fast conversion once every 128 clocks and gates the comparator current off with cmp_en in between.
     - Rows conversion_typical, offset_sigma, critical_time, bias_startup and wakeup run at fast = 0 and fast = 1 in the sign-off run.
   * - R2
     - An equalizing switch at the preamp storage-node common mode (0.43 to 0.53 V at ss_cold) is off, or loads the node enough to push the critical time to 1.9 to 2.7 ns.
     - serious
     - R+ comes from the diode-to-cross-coupled ratio, and the latch edge removes diode load through a PMOS switch at the supply side. No switch sits at the storage-node common mode.
     - comparator_speed prints the storage-node common mode and the track conductance at every corner. decision_time and critical_time at every corner.
   * - R3
     - A 0.04 to 0.1 pC hit on the second latch or the SR latch between resolution and the logic's edge flips the result, so the real window is about 31 ns.
     - serious
     - The second latch ignores its inputs once decided, the SR latch is written only during the phi2 pulse, and its hold nodes are sized above 0.1 pC.
     - set_window on the storage nodes of the preamp and the second latch at every corner, each mode. The recorded sweep (make sweep, doc/upset_sweep.md) hits every core node, the SR latch, its write stack and the output buffer over a whole clock at tt and ss_cold in both modes; the SR hold nodes never upset.
   * - R4
     - The impulse form of the critical-time equation gives 1.24 ns where the 10/200 ps hit gives 1.35 to 1.9 ns.
     - serious
     - The budget uses the double-exponential hit. The model integrates it and ends the latch phase at the hand-off time measured per corner.
     - critical_time, model_agreement (set_window's model_error_pct, 20.3% at worst), model_window_agreement over 0.01 to 0.1 pC and three inputs (25.5% at worst) and the extractor's tests in tests/test_model_window.py on the analytic single-pole waveform, with and without the release phase and the clip.
   * - R5
     - A cross-coupled pair sized for 1.3 mV of offset gives 65 to 75 fF on the storage node, so tau- is 180 to 210 ps at ss_hot.
     - moderate
     - tau- budget 200 ps, the cross-coupled pair's offset share 2.0 mV, total target 3 mV.
     - comparator_speed and offset_sigma.
   * - R6
     - The noise estimate decides both SNDR rows. Integrating .noise to 10 GHz gives 1.2 mV (53 dB).
     - serious
     - The estimate integrates the .noise densities over the comparator's own track and regeneration windows.
     - The model bench (sndr, 56.7 dB fast) with the estimate from model/params.py, and the probit check of make probit (doc/noise_probit.md), which finds 11% less noise than the estimate.
   * - R7
     - The sampling gate's largest Ron lies near 0.55 to 0.6 V at ss_cold, and no locked row sees tracking distortion.
     - serious
     - The Ron spread over 0 to 0.9 V on the MSB path is held under 70 ohm, and the tracking delay against input voltage goes into the model's sampler.
     - The project's sampling bench and its row sampling_ron_spread (50 ohm at ss_cold). The model's sampler applies the delay measured by model/params.py, and tests/test_model_adc.py holds it to 10 LSB per ns on a ramp.
   * - R8
     - A 4-clock wake-up wait leaves a bias that settles at 0.6 us spoiling the first conversion at ss_cold.
     - serious
     - 8-clock wait after pd or reset, bias and vcm settled by 0.6 us, vcm decoupling at most 5 pF.
     - wakeup in both modes at ss_cold, bias_startup at every corner.
   * - R9
     - The current benches simulate the logic as RTL drawing nothing.
     - moderate
     - The transistor figure is labelled as the analog part, and the flow's power report gives the logic's share.
     - supply and powerdown, and the flow bench's logic_current_ua (31.2 uA at 16 MHz), added in the README and the datasheet.
   * - R10
     - A full scan of four nodes and two input signs takes about 240 transients a corner and pushes CI past 30 minutes.
     - moderate
     - CI brackets each window edge and bisects it. The full scan is a make target.
     - Run time of set_window in CI's log.
   * - R11
     - No configuration checks DRC and LVS of the drawn core.
     - serious
     - The core gets its own configuration of kind analog.
     - The configuration signoff/comparator_core.toml checks DRC, LVS and extraction of the drawn core, the project's LU.b and wide-metal rows and the core's decision time, in every CI run.
   * - S1
     - The model has no sampling network, so a Ron that varies by 4.6 kohm over the input range on the MSB path would give about -48 dB of third harmonic near Nyquist while the model still reports about 60 dB.
     - serious
     - The sampling bench measures the tracking delay against input voltage at each corner, and the model's sampler is to apply it.
     - The sampling bench prints the tracking-delay spread of the whole network over 0 to 0.9 V, 266 ps at most over the corners (about -74 dB of third harmonic at 500 kHz). The model's sampler applies it (tests/test_model_adc.py), and the model bench's SFDR is 75.8 dB.
   * - S2
     - A phi2 pulse long enough to write a 0.9 mV decision keeps a second latch that decided early exposed for more than 2 ns, and the open SR latch follows a hit on it.
     - serious
     - The second latch's inputs sit in series with its enable, so once decided it ignores the preamp, and its nodes hold a decision against 0.1 pC for the rest of the phi2 pulse. The SR hold nodes carry a cap_cmim each and kept a decision against 0.1 pC at ss_cold in a scratch run outside CI (critical charge between 0.1 and 0.2 pC).
     - set_window scans hit times over the whole phi2 pulse on both second-latch nodes at every corner. The widest second-latch window is 1.33 ns at ss_cold.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and its sign-off run repeated, with a few cases run at crossings of the specification's ranges. Each row gives the failing case, its severity, the fix, and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ss_cold, 0.1 pC at 17.6 mV: a schematic critical time of 1.87 ns against the 2 ns limit leaves nothing for the layout, because the constant-gm reference falls to 11.8 uA at ss_cold, 41% below tt.
     - serious
     - A cold branch in the bias adds the gate voltage of a near-weak-inversion NMOS over rppd to the constant-gm current, so the comparator reference at ss_cold is 8% below tt. The tail mirror is 7.5:1 within the raised 170 uA comparator share.
     - bias_startup prints icmp at -40, 27 and 105 C at every corner. critical_time and decision_time on the extracted core at every corner in both modes, with the schematic figures beside them in the README.
   * - F2
     - ff, 105 C, 1.08 V: after the first trial a top plate reaches 1.18 V, the off top-plate switch leaks about 130 nA, and codes far from mid-scale are off by up to 3 LSB.
     - serious
     - A 1.6 pF cap_cmim from each top plate to vss (attenuation near 0.59) keeps the plates at or below 1.01 V, and the top-plate switch is 4 um/0.5 um. vcm and the switching scheme are unchanged. The change was reviewed before it was built (next table).
     - Rows top_plate_headroom and top_plate_droop on the top_plates bench at ff, 105 C, 1.08 V. The dc_codes crossing runs in the crossings record.
   * - F3
     - ss_cold: vsw, ap and an have upset windows of 1.0 to 1.1 ns, shorter than the storage nodes', and a 0.1 pC hit on a top plate is a conversion error rather than a comparator window.
     - moderate
     - The full upset sweep covers vsw, ap, an, t2, tail, the SR nodes, the output buffer and the top plates, each with the polarity its diffusions collect. Every one of those nets is labelled in the drawn core.
     - Pending with the upset sweep.
   * - F4
     - bias_startup loaded icmp with a diode and tail of L = 0.5 um while the comparator's mirror has L = 1 um.
     - moderate
     - The bench loads icmp with the whole comparator core, tracking, with cmp_en driven as the logic drives it, and holds the tail current to the same 2% settling as the bias.
     - bias_startup at every corner in both modes.
   * - F5
     - Mismatch was run at tt alone, and ss_cold gave 3.15 mV against the 4 mV limit.
     - moderate
     - A project row runs 30 samples at ss_cold in both modes, on the extracted core, and the drawn input pair is common-centroid with dummies.
     - Row offset_sigma_ss_cold.

Review of the top-plate attenuation
-----------------------------------

The change for F2 was given, with the specification alone, to a reviewer who had no part in the design. Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ss, -40 C, 1.08 V, wcs capacitors, a full-scale reversal between samples: with the larger top-plate capacitance a small top-plate switch leaves 0.3 to 3.4 LSB at the end of sampling, and only its PMOS conducts at vcm.
     - serious
     - The top-plate switch keeps Ron times the plate capacitance near 21 ns at ss_cold and 24 ns at ss_hot, under the 30 ns bound of the finding.
     - The sampling bench now steps the input by a full-scale reversal (row sampling_settling, 130 ns at ss_cold).
   * - T2
     - The plate's leak is the off PMOS channel with the plate as its source, not the drain junction, so a headroom row alone passes a leaky switch and fails a harmless one.
     - moderate
     - The bench prints headroom as vdd minus the highest plate voltage, only while the plates float, and gates the droop from the charge lost over a held conversion. It also runs an input 50 mV beyond full scale.
     - Rows top_plate_headroom and top_plate_droop.
   * - T3
     - A droop limit of 0.44 mV at the plate is 1.47 times too loose, because a quarter LSB at the plate is about 0.3 mV.
     - minor
     - The droop is referred to the input through the attenuation measured in the same run.
     - top_plates bench, checked with a known 1 nA leak (0.251 LSB against 0.254 expected) on each plate.
   * - T4
     - The model takes no attenuation, so it would add comparator noise at the input unscaled and overstate SNDR.
     - moderate
     - The model is to take the array, attenuation and parasitic capacitances from the cdac block and refer comparator noise, offset and hit charge through them.
     - model/params.py measures the array and top-plate capacitances from the cdac block, and the model computes the top-plate voltages with them and adds the comparator's noise and offset there, at the comparator input, so both count 1/0.587 times at the input (model bench, sndr 56.7 dB).
   * - T5
     - Numbers in the change were off (a 26 um capacitor is 1.018 pF, a top-plate hit referred to the input is 0.1 pC over the array capacitance).
     - minor
     - The size was taken from simulation instead (1.6 pF, set by the droop row), and the upset table is to refer top-plate hits through the array capacitance.
     - top_plates bench, and the top-plate hits of make sweep (doc/upset_sweep.md, section Top plates), which refer the plate step to the input through the attenuation.
   * - T6
     - The MSB's load on vref rises from 0.62 to 0.79 pF, which might push the DAC time constant past 3 ns.
     - minor
     - None needed: the DAC settles in 11.5 ns at ss_cold and 12.7 ns at ss_hot against 25 ns.
     - Row dac_settling.
   * - T7
     - During sampling after a full-scale reversal a plate jumps beyond the rails for a few ns while its switch is on.
     - minor
     - Harmless, so headroom is measured only while the plates float.
     - top_plates bench.

Review of the icmp decoupling
-----------------------------

The recorded sweep found that a 0.1 pC hit pulling icmp down upset the decision within 3.2 ns at ss_cold. The change proposed 1 pF of cap_cmim from icmp to vss in the bias block. It was given, with the specification alone, to a reviewer who had no part in the design. The capacitor was then moved into the comparator core, as the first two findings ask.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Returned to the bias block's vss, the capacitor holds icmp to that ground above about 36 MHz. With 10 ohm of core vss and 1 mA of latch current, the tail's gate-source voltage moves by 10 mV, about 14% of the tail current.
     - moderate
     - The capacitor is part of the comparator core and returns to the core's own vss rail, beside the tail's source.
     - ip/comparator_core.spice and the drawn core, whose DRC, LVS and extraction run in signoff/comparator_core.toml.
   * - U2
     - A route of about 150 ohm between the capacitor and the core drops another 75 mV during the hit's 0.5 mA peak, and a sweep with the capacitor tied straight to the core pin would not show it.
     - moderate
     - The capacitor is drawn under the core's bottom rail, and its top plate rises on TopMetal1 to the icmp track over the drain column of the diode XMb. The extracted core holds it, so the sweep hits icmp with it in place.
     - make sweep on the extracted core (doc/upset_sweep.md).
   * - U3
     - With about 1.2 pF in all, a hit still drops icmp by 83 mV and the tail stays below half its current for 4 to 5 ns. Runs at tt and ss_cold alone might miss a corner where the margin is thin.
     - moderate
     - 1 pF was kept, because 0.5 pF already removed every window in scratch runs.
     - Scratch runs outside CI (SWEEP_NODES=icmp, both polarities) at tt, ss_cold, ss_hot and ff_cold in both modes found no upset on icmp at any hit time. make sweep repeats tt and ss_cold.
   * - U4
     - A hit on a p+ drain of the bias mirror raises icmp by about 83 mV and the tail current about three times for a few ns, and the sweep counted only the core's diffusions.
     - moderate
     - The sweep hits icmp in both polarities.
     - make sweep (doc/upset_sweep.md) and the scratch runs of U3.
   * - U5
     - icmp takes about 47 ns to settle from 0 V at ss_cold, which adds to the bias start-up time.
     - minor
     - None needed. The comparator current settles 51 ns after cmp_en rises at tt (model_params), well inside the 312.5 ns lead of slow mode, and the tail settles inside the bias_startup row.
     - bias_startup, wakeup and conversion in both modes.
   * - U6
     - The gate capacitance already on icmp is nearer 0.2 pF than 0.1 pF.
     - minor
     - The numbers of the change use 1.2 pF in all. The switch that pulls icmp down discharges it in an estimated 1.2 to 2.4 ns, and MIM leakage leaves the power-down current as it was.
     - powerdown.

Review of the built specification
---------------------------------

With every locked row met, a review of the built design against the specification and its check found two figures with no margin where no row looked (G1 and G2), and one part of the check not shown (G3). A review of the plan for the work beyond the specification added P1. Each stood in ``signoff/pending`` until its row ran.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_cold, fast mode, 0.05 pC at 17.6 mV, the model's upset window ended 0.26 ns after the phi1 edge and the extracted core's 0.61 ns after it, 29.5% short on the unsafe side.
     - serious
     - The model's storage node is clipped at the settled swing of sp against sn (cmp_sat), regenerates with the measured slew current (cmp_tail), and holds in a release phase after the phi1 edge (cmp_latch_delay, cmp_tau_release). All four are measured per corner by ``model/params.py`` from the decision runs, and the decision is the sign of the node at the hand-off.
     - The model_window bench, rows model_window_agreement at every corner in fast mode and model_window_agreement_slow at ss_cold, over 0.01, 0.05 and 0.1 pC at 5.2, 10.3 and 20.6 mV (25.5% at worst, ss_cold), and the extractor's tests with the clip and the release phase.
   * - G2
     - At ff, 105 C, 1.08 V with bcs passives, fast mode, codes near both ends and a quarter into the range erred by up to 2 LSB.
     - serious
     - The off bottom-plate sampling gates leak toward an input that has moved since sampling, and the DAC switch's resistance turned that current into a plate error. The MSB DAC switches are four (vref side) and five (vss side) times wider. The 1 LSB left is the same leakage drawn through the 50 ohm reference source.
     - The hot_codes bench and row hot_fast_codes (16 seeded codes in four groups at that crossing, at most 1 LSB, 1 LSB at worst), with dc_codes, sampling_settling and dac_settling rerun on the wider switches.
   * - G3
     - The specification's check asks each feedback amplifier's stability to be shown. The bias's cold branch (XMv1 senses va and drives the gate of XMv2, whose source is va) is a feedback loop, and no bench showed its loop gain.
     - serious
     - None needed in the circuit. XCv on vb is the dominant pole, and the phase margin is above 70 degrees at every corner and crossing. The beta multiplier's positive loop stays below a gain of 0.55.
     - The bias_loop bench (Middlebrook's double injection at the gates of XMv2 and XM4), rows bias_loop_phase_margin at every corner and at the hot fast and cold slow crossings, bias_beta_loop_gain and bias_icmp_ringing, and the bias loops of the four crossings in doc/crossings.md.
   * - P1
     - The plan described two items as built that were not, the model's limit on the storage-node swing (G1) and a bias without a feedback loop (G3).
     - minor
     - The project's documents made neither claim. Both items stood in ``signoff/pending`` until their rows ran.
     - The rows of G1 and G3.

Review of the repairs
---------------------

The landing that repaired G1 to G3 was read as netlists and records, its whole CI was rerun on a clean clone, and cases that no project bench used were run on the extracted core and the schematics. The repairs held, and three findings followed. Only H1 is against a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ff, 1.08 V, 105 C with bcs passives, fast mode, the offset sigma of the 30 seeded samples was 4.64 mV on the schematic and 4.35 mV on the extracted core, against the 4 mV limit. CI ran the offset only at tt and ss_cold.
     - serious
     - The kit's 2 nm length spread on the 0.13 um loads, referred to the input through a pair at a gm/Id of 8.3 V^-1, set most of the spread (runs in the failure notes). The input pair is now 24u/0.5u in shared-drain doublets (gm/Id 12.2 V^-1 there), the cross-coupled load 6u/0.16u in two fingers and the diode load 15u. The extracted core gives 2.52 mV over 90 samples at that crossing. The critical time and decision time hold at every corner, while tau+ and tau- at ss_hot (110 and 208 ps) exceed their budgets of 100 and 200 ps.
     - The project row offset_sigma_hot_fast (extracted core, 30 samples, both modes, at that crossing), offset_sigma and offset_sigma_ss_cold, and the offsets of every corner and crossing in ``doc/crossings.md``.
   * - H2
     - ``signoff/pending`` was empty while the redundant-latch variant, later work of the specification, was not built, so the printed list of open work was short.
     - minor
     - The row redundant_latch_variant stands in ``signoff/pending`` until the variant's comparison row lands.
     - ``signoff/pending``, printed by CI.
   * - H3
     - At ss_cold, fast mode, 0.07 pC at 8.8 mV, the model's window was 1.159 ns against the extracted core's 1.422 ns, 18.5% short on the unsafe side, because the core's window for hits on p+ drains opens sooner and the model was symmetric.
     - minor
     - No fix was needed against the 30% rows, but the wider input pair of H1 shrank the model's window more than the core's up-hit window and took the model's error at ss_cold to 27.9%. The model now steps sp and sn apart before the latch, with the recovery current and supply clamp of a node pushed up and the peak of a node pushed down measured per corner.
     - The rows model_agreement, model_window_agreement and model_window_agreement_slow, and the model's tests of both polarities.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Negative decisions were timed on outn. outp, which the logic reads, falls 0.2 to 0.7 ns later than it rises on positive decisions.
     - minor
     - Both decision benches time outp on both decisions and give the slower edge.
     - Rows decision_time and core_decision.
