# Stability of the inner loops of the OTA

The common-mode loop is broken at `cmfb`, the one wire from the CMFB capacitors to the gates of the controlled sinks, and each booster loop at its booster's output. A 0 V source in series and a 0 A source to ground sit at each break inside spice/ota.sp, and benches/ota_loop.sp combines the voltage and current injections (Middlebrook's double injection) with every other switch held as its state sets it. Each inner loop is measured in all five states of the bench, so the common-mode figure covers both CMFB phases. All runs are on the schematic with nominal devices.

| Corner | Command | pm_cm_deg | pm_boost_deg | gain_db | pm_deg | ugf_mhz |
|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/shemta.toml ota_loop --corner tt` | 92.31 | 61.63 | 70.12 | 67.94 | 470.9 |
| ss_cold | `signoff sim signoff/shemta.toml ota_loop --corner ss_cold --samples 0` | 87.39 | 61.25 | 68.94 | 67.24 | 516.0 |
| ff_hot | `signoff sim signoff/shemta.toml ota_loop --corner ff_hot --samples 0` | 92.81 | 61.94 | 70.90 | 68.58 | 461.0 |

At tt, gain_db, pm_deg, pm_reset_deg and ugf_mhz are the same to the last printed digit as before the probes were added (70.1157 dB, 67.9353 deg, 180 deg, 470.897 MHz). The common-mode loop has little gain in some states (5 to 7 dB at 1 kHz in phi1 with CMFB phase q2 and in reset with q1, below one in reset with q2, where the reset holds the outputs), so the output common mode relies on its low-frequency accuracy rather than on loop gain. Each booster crosses unity near 210 MHz at tt. The bench takes about 85 s at tt, against 20 s before, because of the 30 extra AC sweeps.
