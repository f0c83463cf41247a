# vcm under the test-mode load

In test mode the top plates, the CsR top plates and the CMFB sampling capacitors are reset onto vcm every cycle, and vcm comes from a 46 kOhm divider with 5.4 pF. The MSB reading on the repaired design (wider resets, X capacitor switched out in test mode, extracted array), at tt, on the schematic with nominal devices:

| Run | Command | count_d | count_i | count_diff | margin_ns | vcm at 3 us | vcm at 18 us | vcm lowest and highest, 3 to 18 us | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| vcm from the divider | `signoff sim signoff/shemta.toml mct_msb --corner tt --out build/f5/run_real` | 80 | 48 | 32 | 2.23 | 0.533 V | 0.496 V | 0.422 V, 0.545 V | 5463 s |
| vcm from an ideal 0.5 V source through 50 Ohm | `signoff sim build/f5/ivcm.toml mct_msb --corner tt --out build/f5/run_ideal` | 80 | 48 | 32 | 2.23 | 0.500 V | 0.500 V | 0.365 V, 0.518 V | 5437 s |

build/f5/ivcm.toml is a copy of signoff/shemta.toml whose vcm_gen cell is a 0.5 V source with 50 Ohm. Both ran with the OTA as of commit b8fc686, before the change to its fixed sinks.

The first reading loses nothing to the moving vcm at tt: the counts are the same with an ideal source. This is expected, because vcm sets only the common mode. Every top plate of both sides is reset to the same vcm, the feedback charge is CsR (vrefp - vrefn)/2 whatever vcm is, and the width charge depends only on the bottom-plate steps, so a change of vcm moves charge equally on P and N, which the CMFB absorbs. What remains is second order: capacitor mismatch between the sides turns a vcm step into a differential charge (about 0.05 % of 3 pF times the step), and the amplifier's offset moves a little with its input common mode. The counts at tt did not need a stiffer vcm, but the output common mode at the start of a reading did: during the 32-clock wake the OTA's common-mode imbalance flows through the closed reset into vcm, and with 46 kOhm that left the outputs 23 mV from vcm at ss_cold once the reset opened (runs/ota_wake.md). The divider is now about four times stiffer (12 kOhm and 21 uA from the reference at tt, drawn 2 um wide against mismatch). The two MSB readings above ran with the 46 kOhm divider. The corners are covered by the agree rows once the model exists.
