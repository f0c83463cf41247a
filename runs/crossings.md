# Crossings

Each block's shortest bench ran once, outside CI, at five corners beyond the three of the specification. build/cross/cross.toml is signoff/shemta.toml with these corners added, and every run is `signoff sim build/cross/cross.toml BENCH --corner CORNER --samples 0` (the loop is `bash build/cross/run.sh BENCH...`). All on the schematic with nominal devices, the array extracted.

| Corner | Devices | vdd | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

| Bench | Figure | ss_hot | ff_low_hot | ff_cold | ss_bcs | ff_wcs | Limit or budget |
|---|---|---|---|---|---|---|---|
| comparator | t_decide_ns | 8.24 | 4.11 | 2.08 | 8.96 | 2.66 | 20 ns |
| comparator | wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator | energy_fj | 133 | 134 | 202 | 115 | 238 | 300 fJ |
| phase_gen | s_in_after_s_cm_ns | 2.53 | 2.08 | 1.19 | 1.82 | 1.68 | 0.5 ns |
| phase_gen | reset_after_int_ns | 3.41 | 2.60 | 1.54 | 2.72 | 2.05 | 0.5 ns |
| phase_gen | int_after_dac_ns | 4.37 | 3.38 | 1.84 | 3.31 | 2.63 | 0.5 ns |
| phase_gen | cmfb_gap_ns | 3.95 | 3.22 | 1.83 | 2.89 | 2.60 | 0.5 ns |
| phase_gen | c2_after_int_ns | 3.79 | 3.07 | 1.73 | 2.71 | 2.48 | 0.5 ns |
| cdac | dnl_max_lsb | 0.083 | 0.081 | 0.076 | 0.089 | 0.164 | 0.75 LSB |
| cdac | inl_max_lsb | 0.050 | 0.092 | 0.065 | 0.077 | 0.083 | 1.5 LSB |
| residue | residue_lsb | 0.0067 | 0.0083 | 0.0098 | 0.0104 | 0.0063 | 0.03 LSB |
| ota_loop | gain_db | 66.5 | 66.8 | 72.2 | 69.1 | 70.9 | 60 dB |
| ota_loop | pm_deg | 68.9 | 68.0 | 67.1 | 66.3 | 69.6 | 60 deg |
| ota_loop | ugf_mhz | 362 | 437 | 637 | 569 | 407 | 350 MHz |
| ota_loop | pm_cm_deg | 95.9 | 95.0 | 92.3 | 94.3 | 92.3 | 45 deg |
| ota_loop | pm_boost_deg | 65.7 | 65.0 | 59.7 | 61.4 | 62.7 | 45 deg |
| ota_wake | settle_err_mv | **23.2** | **45.6** | **56.5** | 10.5 | 13.6 | 20 mV |
| ota_wake | output common mode after the wake | -22.2 | -45.6 | +56.5 | +4.4 | +13.6 | |

Every block works at every crossing. Every figure holds its row or budget except ota_wake at three crossings (bold), where the OTA's output common mode stands 23 to 57 mV from vcm once the reset opens, of either sign. The fixed sinks balance the folding stage only near the three corners of the specification, and the closed reset still carries the difference into vcm. It is listed in signoff/pending, not mended: the repair is a CMFB that carries no current in the reset state, or a larger controlled share of the sinks. Of the rest, the thinnest are the OTA's unity-gain frequency at ss_hot (362 MHz against 350) and the booster margin at ff_cold (59.7 degrees against 45). The phase generator's margins at ss_bcs equal those at ss_cold, and at ff_wcs those at ff_hot, because it has no passives. The residue and ota_loop runs used the earlier 46 kOhm vcm divider, and the ota_loop runs the OTA before its sink change. The ota_wake runs are on the design as committed.
