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

Every figure below comes from the whole sign-off run that `make test` made on 2026-12-24 (`signoff run signoff/skolatchsar.toml`, verdict SIGNOFF OPEN), on the schematic with estimated wire loads. No block is drawn yet, so nothing here is extracted, and the real-number model does not exist yet. Worst is the worst value over the corners tt, ss_hot, ss_cold and ff_cold and both modes, where the row runs there.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| conversion_typical: codes of whole conversions | at most 2 LSB | 0 LSB | tt, both modes | schematic |
| dc_codes: nine DC inputs across the range | at most 2 LSB | 0 LSB | every corner | schematic |
| decision_time: 0.9 mV after a full-scale opposite decision | at most 8 ns | 1.92 ns | ss_cold | schematic (the row asks for the extracted core) |
| offset_sigma: 30 mismatch samples | at most 4 mV | 3.04 mV | tt, both modes | schematic |
| critical_time: 0.1 pC at 17.6 mV | at most 2 ns | 1.87 ns | ss_cold | schematic (the row asks for the extracted core) |
| model_agreement | at most 30% | not measured | | model not built |
| bias_startup: within 2% after supply ramp or pd release | at most 1 us | 0.594 us | ss_cold, slow mode | schematic |
| wakeup: first correct code after pd release | at most 2 us | 1.415 us | ss_cold, both modes | schematic |
| supply_current: vdd plus vref, analog part | at most 300 uA | 152.5 uA | tt, fast mode | schematic |
| powerdown_current (stretch) | at most 1 uA | 0.069 uA | tt | schematic |
| sndr, sndr_stretch | at least 56 dB, 59 dB | not measured | | model not built |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | RTL |
| logic_bench, flow rows | | not measured | | not built |
| sampling_ron_spread (project row) | at most 70 ohm | 50.4 ohm | ss_cold | schematic |
| sampling_settling (project row) | at most 312 ns | 17.6 ns | ss_cold | schematic |
| dac_settling (project row) | at most 25 ns | 10.5 ns | ss_hot | schematic |

The supply figure leaves out the logic, which runs as RTL and draws nothing in the simulation. The same run printed these comparator figures (comparator_speed, fast mode):

| Corner | tau+ | tau- | Decision | Storage-node common mode | Comparator current |
|---|---|---|---|---|---|
| tt | 89 ps | 128 ps | 1.24 ns | 0.720 V | 118.8 uA |
| ss_hot | 100 ps | 184 ps | 1.65 ns | 0.579 V | 119.2 uA |
| ss_cold | 109 ps | 175 ps | 1.92 ns | 0.524 V | 69.5 uA |
| ff_cold | 79 ps | 113 ps | 1.03 ns | 0.865 V | 122.0 uA |

The sampling bench printed a tracking-delay spread over 0 to 0.9 V of at most 266 ps (tt), which gives about -74 dB of third harmonic for a full-scale 500 kHz input. The open items, among them the drawn core, the model, the logic's flow and the slow-corner comparator budgets, are listed in `signoff/pending`.

## Getting started

The project needs the machine's EDA tools: ngspice 45 with d_cosim and its Icarus library (`ivlng`), Icarus Verilog 13, GNU make, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run a whole conversion at the typical corner in fast mode and print its codes:

```
make conversion
```

Run the tests (the project's unit tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`make BENCH CORNER=ss_cold FAST=0` runs one bench at one corner, and `make unit` runs the unit tests alone.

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

Fast mode runs one conversion every 16 clocks. Slow mode runs the same conversion once every 128 clocks and keeps the comparator current off in between, so the comparator's speed, offset and upset window are those of fast mode. After reset or power-down the logic waits 8 clocks, counted from the release and including its two-stage reset synchroniser, before the first sample.

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `ip/bias.spice` | beta multiplier with an rppd resistor, start-up and power-down clamps, gated comparator reference, vcm divider from vref |
| sample_switch | `ip/sample_switch.spice` | transmission gate with half-size dummies, scaled by its parameter k |
| cdac | `ip/cdac.spice` | one side of the DAC, 1024 cap_cmim units of 1.14 um in a binary tree, with estimated plate loads |
| dac_switch | `ip/dac_switch.spice` | one bottom plate to vref or vss, break-before-make |
| phase_gen | `ip/phase_gen.spice` | phi1, phi2 and the early and late sampling edges |
| comparator_core | `ip/comparator_core.spice` | preamplifier with a diode and cross-coupled load, second latch and gated SR latch |
| sar_logic | `rtl/sar_logic.sv` | sequencer, successive-approximation register, wake-up wait and mode register |
| sar_adc | `ip/sar_adc.spice` | top level, generated by `ip/sar_adc_netlist.py` |

## Verification

The benches are plain ngspice decks in `benches/`, run by `signoff` at the corners of `signoff/skolatchsar.limits.toml` (tt, ss_hot, ss_cold, ff_cold). `signoff/skolatchsar.toml` lists the cells and benches and adds the project's own rows. The whole-converter benches (conversion, dc_codes, wakeup, supply, powerdown) write their waveforms to a table that `benches/measure.py` reads. Noise figures from ngspice are estimates from `.noise`, because its devices are silent in transient. Open items are listed in `signoff/pending`, which `make test` prints.

The design review of the plan is in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures.md`.
