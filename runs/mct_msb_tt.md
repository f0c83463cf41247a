# MSB reading on transistors at tt

The bench reads transition 9 direct and inverted with the whole converter on transistors and the controller in co-simulation, 36.5 us of transient. The figure to compare with is 32 times the MSB width from the cdac weights of the sign-off run at tt, 32 x 0.987 LSB = 31.6 counts.

## Result

`signoff sim signoff/shemta.toml mct_msb --corner tt --out build/run_msb_tt` (the committed bench, gear integration from the global options, reltol = 1e-3 and `xtrtol=7` in the deck) printed:

| Figure | Value |
|---|---|
| count_d | 80 |
| count_i | 48 |
| count_diff | 32, so the MSB width reads 1.00 LSB |
| clip_flag | 0 |
| margin_ns | 2.18, from S_int opening to the resets closing in the integration cycle near 10 us. The array and the feedback move 2.73 and 2.76 ns before S_int closes. |
| first valid strobe | 35.53 us |

It took 4955 CPU seconds (83 minutes) and 86 minutes of wall time, with four other ngspice runs beside it on the 8 cores. count_diff is 0.4 counts from 31.6, so the reading agrees with the array's weights within the 8 counts that a first cut allows. The offset estimate (N_d + N_i - 128)/32 is 0 LSB.

## Settings compared

Each run below is a scratch copy of the deck under build/scratch, with the settings listed in its control block and three more saved vectors (vcm and both X nodes), run as `signoff sim build/scratch/msb_rN.toml mct_msb --corner tt --out build/run_msb_rN`. All five ran side by side on 8 cores, one thread each.

| Run | Integration, reltol, trtol | count_d, count_i | margin_ns | CPU time |
|---|---|---|---|---|
| r1 | gear, 1e-4, 1 (the deck's earlier setting) | none, stopped after 89 CPU minutes, because it could not finish in the time left | | |
| r2 | gear, 1e-4, 7 | 80, 48 | 2.18 | 8693 s |
| r3 | gear, 1e-3, 7 (as committed) | 80, 48 | 2.18 | 4971 s |
| r4 | trap, 1e-3, 7 | 80, 48 | 2.30 | 3339 s |

r3 and the committed run gave the same figures, as they should, and the tighter reltol of r2 gave the same counts and margin in 1.75 times the time. The looser reltol is therefore kept. Trap integration gave the same counts in two thirds of the time, and its margin differs by 0.12 ns. The bench keeps gear, because trap rings numerically on fast regenerating nodes such as the comparator outputs.

## Earlier runs

| Run | Command | Outcome |
|---|---|---|
| 1 | `signoff sim signoff/shemta.toml mct_msb --corner tt --out build/run_mct_tt` with an earlier OTA, gear, reltol 1e-4, trtol 1 | stopped by the bench's 120-minute limit after 117 CPU minutes, no figures |
| 2 | the same with the OTA as committed | stopped by the same limit after 113 CPU minutes, no figures |
| 3 | scratch copy with `option reltol=1e-3`, trtol 1 | stopped by ngspice, "timestep too small" at 22.8 us (in the inverted reading) after about 55 CPU minutes, no figures |
| 4 | scratch copy with `option method=trap`, trtol 1 | ended with the session after about 65 CPU minutes, no figures |
| 5 | scratch copy with `option method=trap reltol=1e-3`, trtol 1 | ended with the session after about 20 CPU minutes, no figures |
| 6 | as run 5 with `chgtol=1e-15` and a 2 ns print step | ended with the session after about 20 CPU minutes, no figures |

## Step limit, and the repaired design

| Run | Command | Design | Settings | count_d, count_i | margin_ns | CPU time |
|---|---|---|---|---|---|---|
| t1 | `signoff sim build/f1/msb_tmax.toml mct_msb --corner tt --out build/f1/run_msb_tmax` | commit 7958966 (scratch configuration with its top_switch and array) | gear, 1e-3, 7, step limit 10 ns | 80, 48 | 2.18 | 4752 s |
| f5 | `signoff sim signoff/shemta.toml mct_msb --corner tt --out build/f5/run_real` | repaired top-plate switches, extracted array, OTA of commit b8fc686 | gear, 1e-3, 7 (as committed) | 80, 48 | 2.23 | 5463 s |

A 10 ns step limit saved 4 % against r3, so the tran line stays as it was. The repaired design reads the same counts as before with 0.05 ns more ordering margin. Its CPU time ran on a machine with more than eight single-thread simulations at once, so it is high against r3. With gear and reltol 1e-3 adc_dc moved codes at ss_cold (runs/adc_dc_tt.md), so the MSB reading's looser reltol holds at tt only until it is compared at ss_cold.
