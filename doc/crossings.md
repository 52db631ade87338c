# Crossings

The sign-off corners hold process, supply and temperature together (tt, ss_hot, ss_cold, ff_cold). Each block's shortest bench was also run once, outside CI, at the crossings of the specification's ranges, with the scratch configuration `tests/cases/crossings.toml`. The comparator core is simulated extracted there too, and every other block is a schematic with estimated wire loads. The block runs were made on 2026-12-24, before the MSB DAC switches were widened. The whole-converter rows marked "wider DAC switches" were made on 2026-12-25 on the design as committed with them, and the sampling bench then read a DAC settling of 3.4 ns at ff_hot_low (run fix_sampling_hot).

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | -40 C | wcs |

ss_cold_low is the same point as the sign-off corner ss_cold, and its figures match that corner's.

## Blocks

Runs: `signoff sim tests/cases/crossings.toml comparator_speed bias_startup --corner ss_cold_low,ff_hot_low,ss_bcs,ff_wcs --at fast=0,1` and `signoff sim tests/cases/crossings.toml top_plates sampling --corner ss_cold_low,ff_hot_low,ss_bcs,ff_wcs`. Both modes gave the same comparator figures, and bias_startup gives the worse of the two modes below.

| Crossing | tau+ | tau- | Decision, first output | Node common mode | Core current | icmp at -40, 27, 105 C | Bias settling | Power-down current |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 62 ps | 123 ps | 1.38 ns | 0.481 V | 143.7 uA | 17.9, 17.7, 18.0 uA | 0.559 us | 0.015 uA |
| ff_hot_low | 67 ps | 119 ps | 0.96 ns | 0.680 V | 181.9 uA | 19.6, 19.9, 20.9 uA | 0.545 us | 1.40 uA |
| ss_bcs | 54 ps | 120 ps | 1.30 ns | 0.467 V | 178.6 uA | 22.6, 22.7, 23.5 uA | 0.539 us | 0.002 uA |
| ff_wcs | 61 ps | 97 ps | 0.87 ns | 0.848 V | 152.2 uA | 16.7, 16.8, 17.4 uA | 0.557 us | 0.033 uA |

| Crossing | Sampling settling | DAC settling | Ron spread | Top-plate headroom | Top-plate droop | Beyond full scale by 50 mV |
|---|---|---|---|---|---|---|
| ss_cold_low | 130.5 ns | 11.5 ns | 50.4 ohm | 70.0 mV | 0.004 LSB | 41.3 mV, 0.005 LSB |
| ff_hot_low | 95.4 ns | 9.3 ns | 6.8 ohm | 69.2 mV | 0.174 LSB | 42.4 mV, 0.277 LSB |
| ss_bcs | 108.0 ns | 10.8 ns | 50.4 ohm | 69.5 mV | 0.008 LSB | 40.8 mV, 0.009 LSB |
| ff_wcs | 62.6 ns | 8.2 ns | 4.5 ohm | 308.1 mV | 0.012 LSB | 279.0 mV, 0.013 LSB |

Every block works at every crossing and meets the limits of the rows it has at the sign-off corners. The comparator reference falls furthest at ff_wcs, 14% below tt, inside the 20% of the plan. Power-down current rises to 1.40 uA at ff_hot_low, where leakage is highest; the stretch row holds power-down at 27 C only. An input 50 mV beyond full scale, outside the specified range, still keeps the top plates 41 mV inside the rails, and its droop of 0.28 LSB at ff_hot_low is listed here only.

## Comparator offset

The offset sigma of the comparator was recorded once at every sign-off corner and crossing on the present core (24u/0.5u input pair, 6u/0.16u cross-coupled load, 15u diode load), extracted, with 30 mismatch samples in fast mode. Slow mode gives the same figures, because the core runs at the same bias once enabled. Runs: `signoff sim tests/cases/crossings.toml comparator_offset --corner ff_hot_low,ff_hot_high,tt_hot,ss_bcs,ff_wcs --at fast=1 --samples 30` and `signoff sim signoff/skolatchsar.toml comparator_offset --corner ss_hot,ff_cold --at fast=1 --samples 30`, 2026-12-25. The tt, ss_cold and hot fast figures are those of the rows offset_sigma, offset_sigma_ss_cold and offset_sigma_hot_fast in the clean-clone `.ci/run` of the same day, in both modes.

| Corner or crossing | Process | Supply | Temperature | Passives | Sigma | Before the resize |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | 1.75 mV | 3.14 mV |
| ss_hot | ss | 1.08 V | 105 C | wcs | 1.96 mV | 3.18 mV |
| ss_cold | ss | 1.08 V | -40 C | wcs | 1.92 mV | 2.54 mV |
| ff_cold | ff | 1.32 V | -40 C | bcs | 1.66 mV | |
| ff_hot_low | ff | 1.08 V | 105 C | bcs | 2.09 mV | 4.35 mV |
| ff_hot_high | ff | 1.32 V | 105 C | bcs | 2.14 mV | |
| tt_hot | tt | 1.2 V | 105 C | typical | 1.87 mV | |
| ss_bcs | ss | 1.08 V | -40 C | bcs | 1.91 mV | |
| ff_wcs | ff | 1.32 V | -40 C | wcs | 1.64 mV | |

The comparator's speed on the present core at the same crossings (`signoff sim tests/cases/crossings.toml comparator_speed --corner ff_hot_low,ff_hot_high,tt_hot,ss_bcs,ff_wcs --at fast=1`, 2026-12-25, extracted core) replaces the comparator columns of the blocks table above, which were run on the core before the resize. The blocks table's Decision column is the slower of outp rising on the +0.9 mV decision and outn rising on the -0.9 mV one, the first output that switches in each, as the bench then read it. The bench now reads outp, the output that the logic reads, on both decisions, and the two outp columns below come from a second run of that bench at the same crossings, one crossing at a time, on the same day. Its outp rising times and node common modes matched those of the first run.

| Crossing | tau+ | tau- | outp rising (+0.9 mV) | outp falling (-0.9 mV) | Node common mode | Core current | icmp |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 85 ps | 155 ps | 1.00 ns | 1.34 ns | 0.688 V | 186.4 uA | 20.9 uA |
| ff_hot_high | 81 ps | 115 ps | 0.82 ns | 1.07 ns | 0.922 V | 207.4 uA | 22.8 uA |
| tt_hot | 93 ps | 146 ps | 1.06 ns | 1.45 ns | 0.749 V | 178.2 uA | 20.1 uA |
| ss_bcs | 81 ps | 132 ps | 1.33 ns | 1.92 ns | 0.480 V | 182.1 uA | 22.6 uA |
| ff_wcs | 83 ps | 125 ps | 0.92 ns | 1.19 ns | 0.856 V | 155.3 uA | 16.7 uA |

After a negative decision qn rises only through the 1 um hold PMOS, so outp falls 0.24 to 0.59 ns later than it rises on a positive decision. The slowest fall, 1.92 ns at ss_bcs, is far inside the 8 ns of the decision_time row.

The figures before the resize are from the extracted core of the previous sign-off runs and from the runs that found the miss at ff_hot_low. The spread still grows with temperature and the fast process, but by less than before, because the loads' length mismatch now reaches the input through a pair of 1.5 times the gm. A 30-sample sigma has a standard error of about 13%. 90 extracted samples at ff_hot_low give 2.52 mV, so the 30 samples of the row there read low by about a sixth.

## Bias loops

Run: `signoff sim tests/cases/crossings.toml bias_loop --corner ss_cold_low,ff_hot_low,ss_bcs,ff_wcs --at en=0,1`, made on 2026-12-25 with the bias schematic and the extracted core as its load. The cold-branch loop is opened at the gate of XMv2 and the beta multiplier's loop at the gate of XM4. The step is 100 nA into vb, which moves icmp by about 0.5%.

| Crossing | cmp_en | Loop gain at 1 Hz | Unity-gain frequency | Phase margin | Beta loop gain | va overshoot | icmp overshoot |
|---|---|---|---|---|---|---|---|
| ss_cold_low | low | 32.0 dB | 25.4 MHz | 81.6 deg | 0.53 | 0.0% | |
| ss_cold_low | high | 31.9 dB | 24.3 MHz | 82.3 deg | 0.53 | 0.0% | 0.0% |
| ff_hot_low | low | 24.1 dB | 28.4 MHz | 71.5 deg | 0.54 | 2.5% | |
| ff_hot_low | high | 24.1 dB | 27.4 MHz | 72.8 deg | 0.54 | 1.8% | 0.0% |
| ss_bcs | low | 31.9 dB | 36.9 MHz | 78.3 deg | 0.54 | 0.0% | |
| ss_bcs | high | 31.8 dB | 35.2 MHz | 79.4 deg | 0.54 | 0.0% | 0.0% |
| ff_wcs | low | 31.0 dB | 28.4 MHz | 78.7 deg | 0.50 | 0.0% | |
| ff_wcs | high | 30.9 dB | 27.7 MHz | 79.2 deg | 0.50 | 0.0% | 0.0% |

The least margin, 71.5 degrees, is at the hot fast crossing, where the loop has its least gain and va overshoots a 100 nA step by 2.5%. The mirror at pmirror filters that overshoot, so icmp settles without crossing its final value at every crossing. The beta multiplier's positive loop stays near 0.5 at every frequency.

## Whole converter

DC codes in fast mode at the hot fast crossing, where the first cut failed, with inputs spread over the range at the input common mode of 0.45 V (`dc_codes`) and at both ends of its range (`tests/cases/dc_codes_cm.sp` with `--at cm=0.40` and `--at cm=0.50`, whose codes keep each input between 0 and 0.9 V).

| Run | Design | Inputs | Worst error |
|---|---|---|---|
| dc_codes, ff_hot_low | first cut | codes 2 to 1021, common mode 0.45 V | 3 LSB (5 for 2, 1018 for 1021) |
| dc_codes, ff_hot_low | now | codes 2 to 1021, common mode 0.45 V | 1 LSB (1 for 2) |
| dc_codes_cm, ff_hot_low | now | codes 60 to 960, common mode 0.40 V | 1 LSB (59 for 60, 961 for 960) |
| dc_codes_cm, ff_hot_low | now | codes 60 to 960, common mode 0.50 V | 1 LSB (59 for 60, 871 for 870, 961 for 960) |
| dc_codes, ff_hot_low | wider DAC switches | codes 2 to 1021, common mode 0.45 V | 0 LSB |
| hot_codes, ff_hot_low | before the wider DAC switches | 16 seeded codes near both ends, the quarters and mid-scale | 2 LSB in each of the four groups (7 for 9, 990 for 988) |
| hot_codes, ff_hot_low | wider DAC switches | the same 16 codes | 1 LSB (26 for 27, 989 for 988, 749 for 748, 984 for 983) |

The first cut's top plate rose above the 1.08 V supply after the first trial and leaked through the off top-plate switch, which gave 3 LSB at both ends of the range. The attenuation capacitor and the smaller top-plate switch mend it, and the rows top_plate_headroom and top_plate_droop now hold that case in every CI run. The 1 LSB left at the ends at 105 C came from the off bottom-plate sampling gates, which leak toward an input that has moved since sampling (5.9 uA from the MSB plate with 0.9 V across its gate). The DAC switch holding that plate turned the current into about 1.5 mV through 255 ohm to vref, or 2.5 mV through 421 ohm to vss. The hot_codes bench, whose input jumps across the range after each sampling, showed 2 LSB there. An ideal breaker in series with each bottom-plate gate removed the error and an ideal reference source did not. The DAC switches are now four times wider on the vref side and five times on the vss side (64 and 83 ohm for the MSB), and the project row hot_fast_codes holds the 16 codes of hot_codes to 1 LSB at this crossing in every CI run. These hot_codes and dc_codes runs were made with `signoff sim` at ff_cold with `--at temp=105 --at vdd=1.08`, which is ff_hot_low, on the schematics and the extracted core (runs base_g0 to base_g3, fix_hot_g0 to fix_hot_g3, fix_dc_codes_hot). The isolating runs use the scratch configuration `tests/cases/hot_codes.toml` and are listed in `doc/failures.md`.
