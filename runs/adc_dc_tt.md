# DC conversions at tt: simulator settings

ngspice cuts trtol from 7 to 1 in any circuit that holds an XSPICE device, so the co-simulated controller halved every time step of adc_dc, and the global options (gear, reltol 1e-4) doubled the time again. The runs below compare looser settings with the tighter ones at tt, each on the schematic with nominal devices, one ngspice thread, on the design of commit 7958966 (before the repairs of the top-plate switches). The scratch decks differ from benches/adc_dc.sp only in their control lines, and their configurations have no global options.

| Run | Command | Settings | Codes of the eight inputs | err_max_lsb | power_uw | CPU time |
|---|---|---|---|---|---|---|
| earlier deck | `bash .ci/run` in a clean clone of the commit that recorded the MSB reading | gear, reltol 1e-4, trtol 1 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.2257 | 47 minutes of wall time beside the other sign-off runs |
| xa | `signoff sim build/scratch/dc_xa.toml adc_dc --corner tt --out build/run_dc_xa` | gear, reltol 1e-4, trtol 7 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.2178 | 1668 s |
| xb | `signoff sim build/scratch/dc_xb.toml adc_dc --corner tt --out build/run_dc_xb` | gear, reltol 1e-3, trtol 7 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.3512 | 1034 s |
| t1 | `signoff sim build/scratch/dc_t1.toml adc_dc --corner tt --out build/run_dc_t1` | trap, reltol 1e-3, trtol 7 | 35, **200**, **321**, 455, 578, 727, 860, 972 | 1.06 | 6.4157 | 719 s |
| t2 | `signoff sim build/scratch/dc_t2.toml adc_dc --corner tt --out build/run_dc_t2` | as t1, abstol 1e-10, vntol 1e-5 | as t1 | 1.06 | 6.4208 | 721 s |
| u1 (adopted) | `signoff sim build/scratch/dc_u1.toml adc_dc --corner tt --out build/run_dc_u1` | gear, reltol 1e-3, trtol 7, step limit 10 ns | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.3509 | 778 s |
| u2 | `signoff sim build/scratch/dc_u2.toml adc_dc --corner tt --out build/run_dc_u2` | gear, reltol 1e-3, trtol 7, abstol 1e-10, vntol 1e-5 | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 6.3478 | 836 s |

Trapezoidal integration moved two codes by one, so it is not used. u1 keeps every code of the tightest run, and the bench now uses its settings (gear and reltol 1e-3 in its own control block, with the 10 ns step limit on the tran line). Its power reads 2 % above the run with reltol 1e-4, against a 50 uW limit. t1 to u2 ran side by side with up to 28 other single-thread simulations on 8 cores, so their CPU times are somewhat high. The CPU time of the sign-off runs of adc_dc after the repairs is in the README.
