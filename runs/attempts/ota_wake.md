# ota_wake at ff_hot: design runs

The row is met (19.19 mV against 20 mV), with little margin, so these runs are kept as the record of what was tried. Every run is `signoff sim signoff/shemta.toml ota_wake --corner ff_hot --samples 0 --out build/ota_cm/run_N`, on the schematic with nominal devices. Each variant sat in spice/ota.sp for its own run only. Run 1 used the design before the top-plate repairs, run 2 an intermediate tree, runs 3 to 17 the repaired design.

The output current probe is a 0 V source in series with each output and a 100 times copy of its current from vdda to vssa, so the common-mode current that leaves the outputs during the wake reset shows in the supply current.

| Run | Variant | wake_cm mV | recover_cm mV | CM current out, uA |
|---|---|---|---|---|
| 1 | as committed, old tree | 29.34 | 20.83 | |
| 2 | ideal CMFB switches, intermediate tree | 34.59 | 28.32 | |
| 5 | as committed, vcm probe (vcm averages 0.563 V in the wake reset) | 39.30 | 30.98 | |
| 6 | as committed, current probe | 39.36 | 31.00 | 2.69 |
| 3 | all sinks under CMFB control | 36.16 | 19.06 | |
| 4 | tail current held at its 0.3 V level (no input CM dependence) | 31.27 | 21.94 | |
| 7 | tail 35 fingers | 29.54 | 23.52 | 1.59 |
| 8 | all sinks controlled, 11 fingers | 21.77 | 9.59 | 1.00 |
| 9 | ideal 3 uA a side added to the sinks | 14.62 | 11.28 | 0.03 |
| 10 | run 9 with all sinks controlled | 17.06 | 8.18 | 0.43 |
| 11 | run 9 with the tail held | -14.31 | -1.76 | -2.19 |
| 13 | ideal 1.9 uA a side with the tail held | 2.81 | 7.24 | -0.38 |
| 15 | ideal CMFB switches | 35.09 | 28.13 | 1.91 |
| 12 | six fixed sink fingers | 19.19 | 14.97 | 0.50 |
| 14 | six fixed sink fingers, Cs 10 um | 17.66 | 16.84 | 0.56 |
| 17 | six fixed sink fingers, ideal CMFB switches | 14.93 | 12.34 | -0.23 |
| 16 | six fixed sink fingers, no probe (kept) | 19.19 | 14.98 | |

Run 16 also gives wake_err -0.63 mV, recover_err -0.64 mV, i_on 181.45 uA and i_off 0.024 uA.

On the six-finger design, the stiffness of the vcm divider (scratch vcm_gen cells, `signoff sim build/vg/vgK.toml ota_wake --corner CORNER --samples 0`):

| Divider | ss_cold wake_cm / recover_cm mV | ff_hot wake_cm / recover_cm mV |
|---|---|---|
| 46 kOhm (as before) | 22.92 / 6.19 | 19.19 / 14.98 |
| 23 kOhm | 16.48 / 5.26 | 17.37 / 10.86 |
| 11.5 kOhm (w = 0.5 um, l = 8.5 um) | 8.41 / 6.23 | 14.25 / 5.76 |
