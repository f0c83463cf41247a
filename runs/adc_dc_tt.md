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

Trapezoidal integration moved two codes by one, so it is not used. u1 kept every code at tt and was adopted first, but the same settings failed at ss_cold on the repaired design, so the bench went back to reltol 1e-4 with trtol 7 (xa). The ss_cold runs below are on the repaired design (wider resets, switched X capacitor, extracted array), each with the codes of the eight inputs. Their configurations are scratch copies of signoff/shemta.toml pointing at copies of the deck that differ only in the control lines.

| Run | Command | Settings | Codes | err_max_lsb | CPU time |
|---|---|---|---|---|---|
| loose | `signoff sim signoff/shemta.toml adc_dc --corner ss_cold --samples 0 --out build/run_adc_ss_cold` with the u1 settings | gear, reltol 1e-3, trtol 7, step limit 10 ns | 35, 200, 321, 456, 575, 724, 861, 971 | 3.06 | 642 s |
| p | `signoff sim build/ss/p.toml adc_dc --corner ss_cold --out build/ss/run_p` | gear, reltol 1e-3, trtol 7 | 36, 200, 322, 458, 580, 727, 861, 971 | 2.82 | 739 s |
| tight | `signoff sim build/ss/tight.toml adc_dc --corner ss_cold --out build/ss/run_tight` | gear, reltol 1e-4, trtol 7 (as committed) | 35, 199, 322, 455, 578, 726, 860, 972 | 0.54 | 1530 s |
| q | `signoff sim build/ss/q.toml adc_dc --corner ss_cold --out build/ss/run_q` | gear, reltol 1e-4, trtol 7, step limit 10 ns | 35, 199, 322, 455, 578, 727, 860, 972 | 0.46 | 1566 s |

The same loose settings on the design of commit 7958966 also gave 2.54 LSB at ss_cold (`build/ss/olddesign.toml`), so the error comes from reltol 1e-3, not from the repair. The power figures of the tight and old-design runs are void, because a diagnostic current source of a parallel design run was in the OTA netlist when they started. It joins the two ideal supplies and moves no node. A comparison at tt alone did not show this, so each looser setting is now compared at ss_cold too.

The 10 ns step limit did not save time with reltol 1e-4 (q against tight), so the bench keeps the tran line as it was. With every run at one thread on a shared machine, the CPU time of adc_dc at tt is about 26 to 28 minutes with these settings, against the 12 minutes that were aimed at.
