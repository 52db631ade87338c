# SkoLatchSAR

SkoLatchSAR is a 10-bit differential successive-approximation ADC macro for IHP SG13G2, built on sg13_lv devices at 1.2 V for the housekeeping and sensor-readout chip of a satellite instrument. It converts at 1 MS/s in fast mode and 125 kS/s in slow mode from a 16 MHz clock, with a 1.8 V differential full scale from a 0.9 V reference (LSB 1.758 mV). Its comparator is sized for a short single-event upset window: a 0.1 pC hit flips a decision only within about 2 ns around the regeneration-to-latch edge. A power-down pin lets the chip duty-cycle the converter.

The analog blocks are hand-written ngspice subcircuits on the kit's devices, and the SAR control logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Icarus Verilog.

```
 vinp ─┬─[sample_switch x11]─┐ bottom plates  ┌─────────┐ top_p ┌──────────────────┐
       │  [dac_switch x11]───┤ cdac (P side)  │         ├──────>│ comparator_core  │ cmp ┌───────────┐
 vref ─┤                     └────────────────┘ top     │       │ preamp, latch,   ├────>│ sar_logic │──> data[9:0], valid
       │                                        switch  │       │ gated SR         │     │ (RTL)     │
 vinn ─┴─[sample_switch x11]─┐                  to vcm  │ top_n │                  │     │           │<── clk, rst_n, pd, mode
          [dac_switch x11]───┤ cdac (N side)  ├─────────┴──────>│                  │     └─┬─────┬─┬─┘
                             └────────────────┘                 └───▲──────────▲───┘       │     │ │
 bias: constant-gm, start-up, pd; gated comparator current ─────────┘          │ strobe    │     │ │ dp/dn[9:0]
       rppd divider from vref gives vcm = 0.75 V                  phase_gen ───┴───────────┘     │ sample, cmp_en
```

## Results

The figures below come from the clean-clone `.ci/run` of 2026-12-25 (`make test`, `signoff run` on `signoff/skolatchsar.toml` and on `signoff/comparator_core.toml`). `comparator_core` gives SIGNOFF PASS. `skolatchsar` gives SIGNOFF OPEN, because the project row model_window_agreement misses at ss_hot and stands in `signoff/pending`, together with the redundant-latch variant, which is not built yet. The comparator core is drawn, and every bench that uses it simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. Worst is the worst value over the corners tt, ss_hot, ss_cold and ff_cold and both modes, where the row runs there.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| conversion_typical: codes of whole conversions | at most 2 LSB | 0 LSB | tt, both modes | schematic, extracted core |
| dc_codes: nine DC inputs across the range | at most 2 LSB | 0 LSB | every corner | schematic, extracted core |
| decision_time: 0.9 mV after a full-scale opposite decision, strobe to outp, the slower of its rising and falling edges | at most 8 ns | 2.19 ns | ss_hot | extracted core |
| offset_sigma: 30 mismatch samples | at most 4 mV | 1.75 mV | tt, both modes | extracted core |
| offset_sigma_ss_cold (project row) | at most 4 mV | 1.92 mV | ss_cold, both modes | extracted core |
| offset_sigma_hot_fast (project row) | at most 4 mV | 2.09 mV | ff, 105 C, 1.08 V, both modes | extracted core |
| critical_time: 0.1 pC at 17.6 mV | at most 2 ns | 1.45 ns | ss_hot, both modes | extracted core |
| model_agreement: model critical time against the extracted core | at most 30% | 3.0% | ss_cold, fast mode | model, extracted core |
| model_window_agreement: model upset window against the extracted core, 0.01 to 0.1 pC at three inputs (project row, pending) | at most 30% | 60.3% (16.7% at ss_cold) | ss_hot, fast mode | model, extracted core |
| model_window_agreement_slow (project row) | at most 30% | 16.8% | ss_cold, slow mode | model, extracted core |
| bias_startup: within 2% after supply ramp or pd release | at most 1 us | 0.588 us | ss_hot, slow mode | schematic, extracted core as load |
| wakeup: first correct code after pd release | at most 2 us | 1.415 us | ss_cold, both modes | schematic, extracted core |
| supply_current: vdd plus vref, analog part | at most 300 uA | 208.2 uA | tt, fast mode | schematic, extracted core |
| powerdown_current (stretch) | at most 1 uA | 0.083 uA | tt | schematic, extracted core |
| sndr: near-Nyquist sine | at least 56 dB | 58.52 dB | tt, fast mode (58.86 dB slow) | model |
| sndr_stretch (stretch, not met) | at least 59 dB | 58.52 dB | tt, fast mode | model |
| logic_bench: self-checking bench around the model | 0 failures | 0 | Icarus | RTL, model |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | RTL |
| flow_setup_slack, flow_hold_slack: slow and fast Liberty, 5% derate | at least 0 ns | 6.18 ns, 0.13 ns | slow, fast | routed logic |
| flow_violations: routing, DRC and antenna | 0 | 0 | | routed logic |
| sampling_ron_spread (project row) | at most 70 ohm | 50.4 ohm | ss_cold | schematic |
| sampling_settling, full-scale reversal (project row) | at most 312 ns | 168.6 ns | ss_hot | schematic |
| dac_settling (project row) | at most 25 ns | 5.18 ns | ss_cold | schematic |
| hot_fast_codes: 16 seeded DC inputs near the ends, the quarters and mid-scale (project row) | at most 1 LSB | 1 LSB | ff, 105 C, 1.08 V, fast mode | schematic, extracted core |
| top_plate_headroom (project row) | at least 0 mV | 70.2 mV | ff, 105 C, 1.08 V | schematic, extracted core |
| top_plate_droop: one held conversion, referred to the input (project row) | at most 0.25 LSB | 0.151 LSB | ff, 105 C, 1.08 V | schematic, extracted core |
| bias_loop_phase_margin: cold-branch loop, cmp_en low and high (project row) | at least 60 deg | 74.7 deg | ff_cold | schematic, extracted core as load |
| bias_loop_phase_margin_hot_fast, bias_loop_phase_margin_cold_slow (project rows) | at least 60 deg | 71.5 deg, 80.7 deg | ff, 105 C, 1.08 V; ss, -40 C, 1.32 V | schematic, extracted core as load |
| bias_beta_loop_gain (project row) | at most 0.8 | 0.543 | ss_hot | schematic, extracted core as load |
| bias_icmp_ringing, bias_icmp_ringing_hot_fast (project rows) | 0 | 0 | every corner, ff, 105 C, 1.08 V | schematic, extracted core as load |
| core_decision: drawn core alone, phi1 edge to outp, the slower edge (comparator_core.toml) | at most 3 ns | 1.82 ns | ss_hot | extracted |
| layout_lub, layout_wide_space: project rule script (comparator_core.toml) | 0 | 0 | | drawn core |

The comparator's input pair is 24u/0.5u near weak inversion, drawn as shared-drain doublets, and its cross-coupled load is 6u/0.16u. At ff, 105 C and 1.08 V the kit's 2 nm length spread on the 0.13 um loads of the earlier core, referred to the input through a pair of gm/Id 8.3 V^-1, spread the offset to 4.64 mV (schematic, 30 samples). The wider pair divides every load term by 1.5 and the longer cross-coupled load halves its own length term, so 90 extracted samples at that crossing now give 2.52 mV (`doc/failures.md`). The cost is tau+ of 110 ps and tau- of 208 ps at ss_hot, over the plan's budgets of 100 and 200 ps, while the critical time stays at 1.45 ns. The model now steps sp and sn apart before the latch, because a hit that lifts a node above the supply recovers only at the input device's current, and it regenerates with the gm and capacitance of the latch state. At ss_hot, 0.01 pC and 20.6 mV lies near the core's upset threshold, and the model's window there is 0.06 ns against the core's 0.15 ns.

The same run printed these comparator figures (comparator_speed, fast mode, extracted core):

| Corner | tau+ | tau- | outp rising (+0.9 mV) | outp falling (-0.9 mV) | Storage-node common mode | Core current | Reference icmp |
|---|---|---|---|---|---|---|---|
| tt | 87 ps | 140 ps | 1.06 ns | 1.44 ns | 0.702 V | 170.8 uA | 19.5 uA |
| ss_hot | 110 ps | 208 ps | 1.53 ns | 2.19 ns | 0.569 V | 153.2 uA | 18.0 uA |
| ss_cold | 94 ps | 145 ps | 1.45 ns | 2.13 ns | 0.494 V | 146.2 uA | 17.9 uA |
| ff_cold | 71 ps | 112 ps | 0.82 ns | 1.05 ns | 0.842 V | 192.2 uA | 21.2 uA |

The decision times run from the strobe to outp, the output that the logic reads, and decision_time is the slower of the two edges. After a negative decision the write stack pulls qp low at once, while qn rises only through the 1 um hold PMOS into its hold capacitor, so outp falls 0.2 to 0.7 ns later than it rises after a positive one. It still crosses half the supply before phi2 ends at every corner, 1.66 to 3.77 ns after the strobe.

The supply figure leaves out the logic, which runs as RTL and draws nothing in the simulation. The stock flow's power report gives the logic 31.2 uA at 16 MHz and tt (`flow` bench, same run), so the converter draws 239.4 uA in all at tt in fast mode. The SNDR stretch row is missed by 0.5 dB. The comparator's noise estimate is 0.47 mV referred to the input, because the attenuation capacitor that keeps the top plates inside the rails scales the signal at the comparator by 0.587. The recorded upset sweep (`doc/upset_sweep.md`) was made on the core before the input pair was widened and has not been rerun on the present core. Its widest window was 1.37 ns. The tail reference icmp carries 1 pF inside the core, and no hit on it upset the decision in either polarity.

The drawn core measures 47.2 um by 84.7 um (3992 um2), of which the 1 pF capacitor on icmp below the bottom rail takes about a sixth, and its extracted wiring adds 8.1 fF to sp and sn, 4.1 fF to lp and ln, 3.5 fF to ap and an and 8.9 fF to qp and qn. Runs at the crossings of the specification's ranges are recorded in `doc/crossings.md`. The datasheet, `doc/datasheet.md`, gives every row with its least, typical and greatest value, the upset-window table and the model's figures.

## Getting started

The project needs the machine's EDA tools: ngspice 45 with d_cosim and its Icarus library (`ivlng`), Icarus Verilog 13, Verilator, GNU make, Python 3 with pytest, numpy and the klayout module (`make unit` installs any of them from PyPI where it is missing), KLayout, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `make plots` also needs matplotlib.

Run a whole conversion at the typical corner in fast mode and print its codes:

```
make conversion
```

Run the tests (the project's unit tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`make BENCH CORNER=ss_cold FAST=0` runs one bench at one corner, `make unit` runs the unit tests alone, and `make layout` draws the comparator core into `build/layout/comparator_core.gds`. Runs outside CI have their own targets:

| Target | Run |
|---|---|
| `make sweep` | the upset-window sweep on the extracted core, written to `doc/upset_sweep.md` (about two hours with the default `SWEEP_JOBS=2`, 43 minutes with `SWEEP_JOBS=5`) |
| `make probit` | the transient noise check of the comparator, written to `doc/noise_probit.md` |
| `make model-params` | the model's parameters from block runs at each corner, written to `model/params/` |
| `make plots` | the datasheet's plots in `doc/`, from new runs and from those of `make sweep` |
| `make logic`, `make flow` | the logic's self-checking bench, and the stock OpenROAD flow on the logic |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vref | reference | 0.9 V, never above vdd + 0.3 V |
| vinp, vinn | analog in | 0 to 0.9 V each, common mode 0.45 V within 50 mV |
| clk | digital in | 16 MHz in both modes |
| rst_n | digital in | asynchronous reset, active low |
| pd | digital in | 1 powers every block down and stops the logic's clock |
| mode | digital in | 1 fast (1 MS/s), 0 slow (125 kS/s), taken at the start of each conversion |
| data[9:0] | digital out | offset binary, code k centred on (k - 511) LSB of differential input |
| valid | digital out | high for one clock with each new result |

## Operation

A conversion takes 16 clocks in both modes. During clocks 0 to 4 the top plates sit on vcm and the bottom plates track the inputs. The top-plate switch opens first, which sets the sampling instant, and the bottom plates are released about 1 ns later. Clocks 5 to 14 each decide one bit: the DAC settles and the preamplifier tracks in the first half of the clock, the strobe rises at the falling clock edge, and the logic takes the comparator's output at the next rising edge. Clock 15 loads the result and pulses valid.

The top plates carry an attenuation capacitor each, so after the first trial they move by only 0.59 of the bottom plates' step and stay at or below 1.01 V at a 1.08 V supply. The input and the DAC steps are attenuated alike, so the full scale and the LSB at the input are unchanged, and the LSB at the comparator is about 1.03 mV.

Fast mode runs one conversion every 16 clocks. Slow mode runs the same conversion once every 128 clocks and keeps the comparator current off in between, so the comparator's speed, offset and upset window are those of fast mode. After reset or power-down the logic waits 8 clocks, counted from the release and including its two-stage reset synchroniser, before the first sample.

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `ip/bias.spice` | beta multiplier with an rppd resistor, start-up and power-down clamps, a cold branch (a near-weak-inversion gate voltage over rppd) that holds the comparator reference at ss_cold, gated comparator reference, vcm divider from vref |
| sample_switch | `ip/sample_switch.spice` | transmission gate with half-size dummies, scaled by its parameter k, with a longer PMOS for the top-plate switch |
| cdac | `ip/cdac.spice` | one side of the DAC, 1024 cap_cmim units of 1.14 um in a binary tree, with estimated plate loads, and a 1.6 pF attenuation capacitor that keeps the floating top plate inside the rails |
| dac_switch | `ip/dac_switch.spice` | one bottom plate to vref or vss, break-before-make |
| phase_gen | `ip/phase_gen.spice` | phi1, phi2 and the early and late sampling edges |
| comparator_core | `ip/comparator_core.spice`, drawn by `layout/comparator_core.py` | preamplifier with a diode and cross-coupled load, second latch and gated SR latch |
| sar_logic | `rtl/sar_logic.sv` | sequencer, successive-approximation register, wake-up wait and mode register |
| sar_adc | `ip/sar_adc.spice` | top level, generated by `ip/sar_adc_netlist.py` |
| sar_adc_model | `model/sar_adc_model.sv`, `model/sar_comparator_model.sv` | real-number model with the pins of sar_adc, around `rtl/sar_logic.sv`, with parameters from `model/params.py` |

## Verification

The benches are plain ngspice decks in `benches/`, run by `signoff` at the corners of `signoff/skolatchsar.limits.toml` (tt, ss_hot, ss_cold, ff_cold). `signoff/skolatchsar.toml` lists the cells and benches and adds the project's own rows. The whole-converter benches (conversion, dc_codes, hot_codes, wakeup, supply, powerdown) write their waveforms to a table that `benches/measure.py` reads, and the three comparator benches share `benches/comparator_fixture.spice`, so that the schematic and the extracted core see the same bias, phases and loads, and the sampling and top_plates benches build both DAC sides from `benches/dac_side_fixture.spice`, wired as the top level. The top_plates bench holds the top plates through one conversion after the first trial at ff, 105 C and 1.08 V, the hot fast crossing. The hot_codes deck is written by `benches/hot_codes.py` from a fixed seed, and each of its four groups is one run, whose input jumps across the range after each sampling. Noise figures from ngspice are estimates from `.noise`, because its devices are silent in transient. Open items are listed in `signoff/pending`, which `make test` prints.

The comparator core is drawn by `layout/comparator_core.py` with klayout.db and the kit's PCells (`make layout` writes `build/layout/comparator_core.gds`, and its `--png` option the picture below). The input pair is common-centroid with dummies, drawn as four two-finger groups a side (A B B A B A A B), each on one drain with every source strip shared, the loads and both latches are mirrored about one axis, and every storage net (sp, sn, lp, ln, qp, qn, vsw, ap, an) is labelled so that benches can inject into it after extraction. `signoff/comparator_core.toml` checks the kit's DRC and LVS on it, extracts it, and holds its own rows: the core's decision time with phases and reference current from the bench, and the two rules that `layout/rules.py` measures on the layout as the specification words them (LU.b, and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines). Five planted faults are [[fault]] entries: a data register without reset (logic), a wake-up wait one clock short (logic, caught by the logic's bench), a sampling gate at minimum length (circuit), an input pair at a tenth of its width, whose lower gm raises the model's input-referred noise and drops its SNDR to 53.5 dB in fast mode (circuit, caught by the sndr row), and a crossed input pair in the layout script.

The real-number model (`model/`) takes its comparator, noise, DAC, tracking and wake-up parameters from block runs at the corner of each run, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The set_window bench runs it on the same hits as the extracted core and prints `model_error_pct`, the model_window bench compares its upset window with the extracted core's at 0.01 to 0.1 pC and three inputs, and the `model` bench runs a near-Nyquist sine through it and prints the SNDR. The logic's self-checking bench (`benches/logic_tb.sv`) runs random inputs in both modes with pd and reset asserted in the middle of conversions and inputs beyond full scale, and compares each code with the ideal. The `flow` bench runs the kit's stock OpenROAD flow on `rtl/sar_logic.sv` (`flow/run.sh`) and reads its slack, violations and power. The chip-level density markers (15) are left out of its violation count, because the chip's fill meets them and not the block.

![comparator core layout](doc/comparator_core_layout.png)

The design review of the plan, of the first cut and of the top-plate attenuation is in `doc/design_review.rst`, the crossing runs are in `doc/crossings.md`, the upset-window sweep is in `doc/upset_sweep.md`, the noise check in `doc/noise_probit.md`, and the design failures met on the way are in `doc/failures.md`. The reference manual is `doc/datasheet.md`.
