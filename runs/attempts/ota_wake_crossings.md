# ota_wake at the crossings: design runs

ota_wake missed its 20 mV at three crossings (ss 1.08 V 85 C: 23.2 mV, ff 1.08 V 85 C: 45.6 mV, ff 1.32 V -40 C: 56.5 mV). These runs are the record of the repair. Every attempt is a scratch copy of spice/ota.sp under build/wake/, named in build/wake/cross.toml (signoff/shemta.toml with the crossings added to a copy of the limits), and every figure is from `signoff sim build/wake/cross.toml ota_wake --corner CORNER --samples 0 --out build/wake/RUN`, on the schematic with nominal devices and the extracted array. The attempts are numbered in the order they ran. The CPU time of one ota_wake run was 220 to 290 s (ngspice's total analysis time, one thread, on a loaded machine). The scratch files under build/wake/ are not committed; the patch of attempt 3 is.

## Cause

The integrator reset ties each output to its summing node, and S_int and the X reset tie the summing node to vcm, so the clamp seen from the outputs is only about 0.2 to 0.5 kOhm of common mode (estimated from the drop across it and the shift of vcm). With the CMFB at its reference, the sinks took 4.5 and 4.3 uA a side more than the folding stage left at ss_hot and ff_low_hot, and 5.0 uA less at ff_cold (operating point with the outputs and inputs held at 0.5 V and the sink gate 5 mV below bias_n, as the CMFB sits in the reset). That current flows into vcm for the whole wake (vcm stood at 0.568 V at ff_cold and 0.450 V at ff_low_hot at the end of the wake), and once the reset opens the CMFB can correct only part of it. The fixed sinks and the folding sources come from different mirrors (bias_p is made by a long NMOS whose drain follows vdda, and the tail sits at the edge of saturation at ss -40 C), so no fixed ratio balances every corner.

A loop that senses the clamp in the reset cannot hold the balance. 1 mV of sense offset is 1 to 2.5 uA a side through that clamp, and the wake error grows by 5 to 13 mV for every uA a side left in the reset. The repair therefore biases the fixed sinks from a replica of one half of the amplifier, which acts in every state and not only in the reset.

## Diagnostic runs

These ran on copies of signoff's run folder at ff_cold (run.sp and cells.spice edited, `ngspice -b run.sp` with signoff's spice folder in SPICE_USERINIT_DIR) or as `signoff sim build/wake/base.toml wake_probe`, a copy of the bench with more measures. They are not attempts.

| Run | Variant | Corner | settle_err_mv | wake_cm mV | recover_cm mV | vcm at the end of the wake |
|---|---|---|---|---|---|---|
| p_base | as committed | tt | 12.71 | 7.90 | 12.71 | 0.4926 V |
| p_base | as committed | ff_cold | 56.44 | 56.44 | 36.38 | 0.5680 V |
| p_base | as committed | ff_low_hot | 45.53 | -45.53 | -30.21 | 0.4503 V |
| e1 | ideal 4.25 uA a side from each output | ff_cold | 18.40 | 18.40 | 11.24 | 0.5108 V |
| e4 | dummy NMOS on the CMFB node, clocked by phi2 | ff_cold | 53.31 | 53.31 | 35.35 | 0.5583 V |
| e5 | e1 and e4 together | ff_cold | 15.28 | 15.28 | 9.59 | 0.5016 V |
| s1 | attempt 2 with the internal nodes saved | ss_bcs | 175.2 | -175.2 | 13.54 | 0.2167 V |

With the reset current nulled (e5), about 15 mV is left at ff_cold. It comes from the free state, not from the reset. The CMFB node steps about 10 mV down when phi1 opens, so the output common mode climbs 50 to 60 mV in every phi2, and the floating summing nodes sit about 45 mV below vcm in phi1, which changes the tail current. The dummy switch removed little of it.

## Attempts

| Attempt | Variant | Corner | settle_err_mv | wake_cm mV | recover_cm mV | i_on uA | Verdict |
|---|---|---|---|---|---|---|---|
| 1 | replica, diode 1.19 um (ota_v1.sp) | ff_cold | 27.73 | 27.73 | 10.21 | 186.57 | failed |
| 1 | | ff_low_hot | 19.53 | 19.53 | 17.13 | 174.11 | |
| 2 | replica, diode 1.10 um (ota_v2.sp) | ff_cold | 10.99 | 10.99 | -0.35 | 186.54 | failed |
| 2 | | ff_low_hot | 12.22 | 11.94 | 12.22 | 174.11 | |
| 2 | | ss_hot | 11.16 | 0.00 | 11.16 | 161.90 | |
| 2 | | ss_bcs | **175.2** | -175.2 | 13.54 | 152.14 | |
| 2 | with the power-down pull on the fixed sink gate (ota_v3.sp) | ff_cold | 10.88 | 10.88 | -0.35 | 186.54 | |
| 2 | | ff_low_hot | 12.20 | 12.20 | 12.16 | 174.11 | |
| 3 | replica, input 10 um, diode 1.35 um, controlled copy 0.58 um, power-down pull (ota_v4.sp, the same devices as the proposed ota.sp) | tt | 5.91 | -5.91 | 4.14 | 173.46 | passed |
| 3 | | ss_cold | 6.62 | 6.62 | 6.04 | 155.39 | |
| 3 | | ff_hot | 9.43 | -5.24 | -9.43 | 187.20 | |
| 3 | | ss_hot | 10.28 | -10.28 | -2.06 | 161.74 | |
| 3 | | ff_low_hot | 9.89 | -9.89 | -2.57 | 174.11 | |
| 3 | | ff_cold | 12.53 | 12.53 | 1.51 | 186.54 | |
| 3 | | ss_bcs | 8.99 | 1.80 | 8.99 | 155.37 | |
| 3 | | ff_wcs | 5.90 | -5.90 | -5.36 | 187.26 | |

Attempt 1 ran as the wake_probe copy of the bench (the same deck and figures with more measures). The replica's sink drain sits up to 25 mV above the real one at every corner but ff 85 C, and the CMFB sits 4 to 6 mV below bias_n in the reset. Both leave the real sinks short, so the reset still carried about 2 uA a side out of the outputs at ff_cold (vcm at 0.538 V at the end of the wake).

Attempt 2 narrowed the diode to 1.10 um and met the row at ff_cold, ff_low_hot and ss_hot. At ss_bcs vcm fell from 0.42 V to 0.22 V during the wake and the outputs stood 175 mV below it when the reset opened. The bench holds rst high while en is low, so the parked outputs pull vcm to about 0 V through the closed reset before the wake. With vcm low, the replica's input branch starves harder than the real pair, the replica raises the fixed sinks, and the sinks draw more current out of vcm through the reset. This loop has a gain above one between 0.2 and 0.45 V at ss -40 C (the sinks took 7.0 uA a side more than the folding stage at vcm = 0.4 V, where an 18 kOhm divider supplies 2.8 uA a side), so vcm latches low. A rerun of that deck with the internal nodes saved (exp/s1) showed it. The v3 runs only added the power-down pull, which does not touch this, and were stopped.

Attempt 3 widened the replica's input device to 10 um, so that its tail sits higher than the real tail and starves less, and set the diode to 1.35 um and the controlled-sink copy to 0.58 um to put the balance back. Operating points gave, at vcm = 0.5 V, 1.05, 1.38, 0.95, 1.99, 1.24 and -0.40 uA a side more sink than folding current at tt, ss_cold, ff_hot, ss_hot, ff_low_hot and ff_cold, and a thin margin against the latch of attempt 2 (under Operating points). It met the row at all eight corners, with 12.53 mV at ff_cold the worst. tt, ss_cold and ff_hot were run for the first time in this attempt, on the same file.

## Operating points

The sizes were chosen on a DC deck that holds both outputs and both inputs of the OTA alone at vcm, forces the CMFB node 5 mV below bias_n (where it sits in the reset) and prints the current that the sinks take beyond what the folding stage leaves, a side (`python3 build/wake/dc/tune2.py` for the trials and `python3 build/wake/dc/check_final.py` for build/wake/ota.sp, MOS corners only, about 15 s for six corners). Positive means the sinks are strong and the reset carries current out of vcm. The slope is the change of that current with vcm between 0.45 and 0.55 V, and a negative slope is positive feedback through vcm.

| Variant | tt | ss_cold | ff_hot | ss_hot | ff_low_hot | ff_cold | Slope, uA/V |
|---|---|---|---|---|---|---|---|
| as committed | +0.21 | +1.20 | -0.29 | +4.51 | +4.29 | -5.03 | +17 to +28 |
| attempt 1 | -0.99 | -0.50 | -1.06 | -0.63 | -1.26 | -1.64 | |
| attempt 2 | +0.07 | +0.53 | -0.02 | +0.14 | -0.62 | -0.30 | -2 to -24 |
| attempt 3 | +1.05 | +1.38 | +0.95 | +1.99 | +1.24 | -0.40 | 0 to +2 |

The latch of attempt 2 is a second operating point of vcm. An 18 kOhm divider supplies (0.5 V - vcm)/36 kOhm a side, so the sinks must take less than that at every vcm below 0.5 V. At ss_cold attempt 2 took 7.0 uA at vcm = 0.4 V against 2.8 uA. Attempt 3 takes 1.15, -0.26, 1.83 and 7.75 uA at 0.45, 0.4, 0.3 and 0.2 V against 1.39, 2.78, 5.56 and 8.33 uA, so it clears the test, but by only 0.24 uA at 0.45 V and 0.55 uA at 0.2 V. At ss_hot the margin is 0.26 uA at 0.45 V with a 12 kOhm divider, and it would be negative with 18 kOhm. At tt, ff_hot, ff_low_hot and ff_cold it is at least 0.9 uA with 12 kOhm.

## Other rows for attempt 3

`signoff sim build/wake/cross.toml ota_loop --corner C --samples 0` and `signoff sim build/wake/cross.toml ota_offset --corner tt --samples 10 -j 2`, against the committed OTA run the same way from build/wake/base.toml (the same configuration without the OTA cell) in the same tree.

| Figure | tt, committed | tt, attempt 3 | ss_cold, committed | ss_cold, attempt 3 | ff_hot, committed | ff_hot, attempt 3 | Row or budget |
|---|---|---|---|---|---|---|---|
| gain_db | 70.204 | 70.237 | 69.061 | 69.069 | 70.909 | 70.930 | at least 60 |
| pm_deg | 68.028 | 68.075 | 67.358 | 67.371 | 68.632 | 68.692 | at least 60 |
| ugf_mhz | 469.09 | 468.76 | 511.23 | 510.94 | 459.92 | 459.54 | over 350 |
| pm_cm_deg | 92.922 | 90.189 | 92.997 | 89.244 | 93.014 | 90.288 | at least 45 |
| pm_boost_deg | 62.111 | 63.219 | 61.396 | 62.700 | 62.611 | 63.631 | at least 45 |
| vos_mv, worst of 10 | 1.217 | 1.094 | | | | | at most 3.9 |
| cm_err_mv over 10 samples (printed, no row) | 0.65 to 12.72 | 1.53 to 11.49 | | | | | |

ota_wake with the committed OTA gave 6.75 mV at ss_cold (wake_cm 6.75, recover_cm 6.51, i_on 150.57 uA) and 13.41 mV at ff_hot (wake_cm 13.41, recover_cm 4.68, i_on 181.35 uA) in this tree.

## Not adopted

Attempt 3 meets the row at all eight corners, and its patch is kept beside this record (runs/attempts/ota_wake_crossings_attempt3.diff, against spice/ota.sp of commit a3eab41). It is not in the product, for three reasons. Its margin against the vcm latch of attempt 2 is 0.24 uA a side at ss_cold and 0.26 uA at ss_hot, and would be negative at ss_hot with an 18 kOhm divider, while the next change of vcm_gen makes the common-mode source in conversion softer. No mismatch run of ota_wake was made on it. And its replica biases the sinks in every state, so the self-test readings that this work compares with the model would move, and they were not run again on it. The crossings stay listed in signoff/pending with this record as the reason.
