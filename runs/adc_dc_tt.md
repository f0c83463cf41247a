# DC conversions at tt with trtol restored

ngspice cuts trtol from 7 to 1 in any circuit that holds an XSPICE device, so the co-simulated controller halved every time step of adc_dc. The bench now sets `xtrtol=7` in its control block. The runs below compare it with the earlier deck at tt, each on the schematic with nominal devices and one ngspice thread.

| Run | Command | Settings | Codes of the eight inputs | err_max_lsb | power_uw | Time |
|---|---|---|---|---|---|---|
| earlier deck | `bash .ci/run` in a clean clone of the commit that recorded the MSB reading, adc_dc at tt inside `signoff run signoff/shemta.toml` | gear, reltol 1e-4, trtol 1 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.2257 | 47 minutes of wall time, beside the other sign-off runs |
| xa (as committed now) | `signoff sim build/scratch/dc_xa.toml adc_dc --corner tt --out build/run_dc_xa`, a scratch copy of the deck | gear, reltol 1e-4, trtol 7 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.2178 | 1668 CPU seconds |
| xb | `signoff sim build/scratch/dc_xb.toml adc_dc --corner tt --out build/run_dc_xb`, a scratch copy of the deck | gear, reltol 1e-3, trtol 7 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.3512 | 1034 CPU seconds |

Every code is the same in the three runs. The looser reltol of xb moves the power by 2 %, so the bench keeps reltol 1e-4 from the global options. xa and xb ran side by side with the last part of the sign-off run.
