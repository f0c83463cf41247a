# ota_wake: the state a reading starts from

ota_wake used to read its figure at the end of the reset, while the reset tied each output to vcm, so it could not fail. It now reads the outputs 94 ns after the integrator reset opens, 1 ns before the feedback select moves in the first phi2, both after the 32-clock wake and after a saturated reading with its 2-clock reset. The bench is symmetric, so an amplifier that has not woken still shows almost no differential error. The figure settle_err_mv is therefore the worst of the differential error and the departure of the output common mode from vcm.

| Run | Command | differential, wake / recovery | common mode, wake / recovery | settle_err_mv |
|---|---|---|---|---|
| as designed, differential only (first version of the bench) | `signoff sim signoff/shemta.toml ota_wake --corner tt` | 0.82 / 0.87 mV | | 0.87 |
| as designed | same | 0.82 / 0.87 mV | 16.7 / 17.1 mV | 17.08 |
| wake cut to two clocks (scratch copy of the deck, enable rising 2 clocks before the reading, not committed) | `signoff sim build/scratch/wake_cut.toml ota_wake --corner tt` | 1.45 / 1.71 mV | 248.1 / 20.4 mV | 248.06 |

So the figure now exceeds its 20 mV limit when the wake is cut. The runs above are on the design before the repairs of the top-plate switches.

## Common mode at ff_hot

The first runs at the other corners gave 10.1 mV at ss_cold and 29.4 mV at ff_hot, and after the repairs of the top-plate switches 39.4 mV at ff_hot. With vcm from an ideal source ff_hot still read 23.4 mV (scratch copy with an ideal vcm, before the top-plate repairs), so most of it is the amplifier's own. The fixed sinks carried about 3 uA a side less than the folding stage leaves them at ff_hot. While the integrator reset is closed it holds the outputs at vcm, so the CMFB cannot see the shortfall, the current flows into vcm (2.69 uA measured at the outputs during the wake) and vcm rises to about 0.56 V. Once the reset opens, vcm falls back and the CMFB has to move the sink gate, and the outputs lag. Ideal CMFB switches changed ff_hot by only about 4 mV, so switch injection is not the cause. A sixth finger in each fixed sink leaves about 0.5 uA a side.

| Run | Command | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| five fixed sink fingers, 46 kOhm vcm divider (after the top-plate repairs) | `signoff sim signoff/shemta.toml ota_wake --corner CORNER --samples 0` | 17.08 (before the repairs) | 10.11 (before the repairs) | 39.36 |
| six fixed sink fingers, 46 kOhm | same | 14.19 | 22.92 | 19.19 |
| six fingers, 23 kOhm divider (scratch vcm_gen, l = 17 um) | `signoff sim build/vg/vg2.toml ota_wake --corner CORNER --samples 0` | | 16.48 | 17.37 |
| six fingers, 11.5 kOhm divider (scratch vcm_gen, w = 0.5 um, l = 8.5 um) | `signoff sim build/vg/vg4.toml ota_wake --corner CORNER --samples 0` | | 8.41 | 14.25 |
| as committed (divider w = 2 um, l = 34 um, the same 17 squares) | `signoff sim signoff/shemta.toml ota_wake --corner CORNER --samples 0` | 12.70 | 6.85 | 13.48 |

The sixth finger fixed ff_hot but left ss_cold at 22.9 mV, almost all of it in the wake and little after the short reset of a saturated reading (6.2 mV). During the 32-clock wake the closed reset passes the remaining imbalance into vcm for much longer, and the 46 kOhm divider let vcm move with it. A divider about four times stiffer (21 uA from the reference at tt instead of 5 uA) brings every corner under 16 mV. With the imbalance cancelled exactly (an ideal 3 uA a side, scratch run on the 46 kOhm divider) ff_hot still read 14.6 mV, about 8 mV of it through the tail current moving with the input common mode. Every ff_hot design run is recorded in runs/attempts/ota_wake.md.
