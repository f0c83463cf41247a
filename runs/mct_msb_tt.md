# MSB reading on transistors at tt

The bench reads transition 9 direct and inverted with the whole converter on transistors and the controller in co-simulation, 36.5 us of transient.

| Run | Command | Outcome |
|---|---|---|
| 1 | `signoff sim signoff/shemta.toml mct_msb --corner tt --out build/run_mct_tt` with an earlier OTA | stopped by the bench's 120-minute limit after 117 CPU minutes, no figures |
| 2 | `signoff sim signoff/shemta.toml mct_msb --corner tt --out build/run_mct2_tt` with the OTA as committed | stopped by the same limit after 113 CPU minutes, no figures |

Both ran beside other simulations on a shared 8-core machine. The bench now has a 240-minute limit. The figure to compare with is 32 times the MSB width from the cdac weights of the sign-off run at tt, 32 x 0.987 LSB = 31.6 counts.

Scratch variants of the bench, not the committed deck, were run to find a faster setting:

| Run | Change to the deck | Outcome |
|---|---|---|
| 3 | `option reltol=1e-3` before `tran` | stopped by ngspice, "timestep too small" at 22.8 us (in the inverted reading) after about 55 CPU minutes, no figures |
| 4 | `option method=trap` before `tran` | ended with the session after about 65 CPU minutes, no figures |
| 5 | `option method=trap reltol=1e-3` before `tran` | ended with the session after about 20 CPU minutes, no figures |
| 6 | as run 5 with `chgtol=1e-15` and a 2 ns print step | ended with the session after about 20 CPU minutes, no figures |

Run 3 reached 22.8 us in about 55 CPU minutes, so the whole reading needs roughly 90 CPU minutes at that setting and more at the committed one. A later run must be given its own machine time, or the bench must be made shorter.
