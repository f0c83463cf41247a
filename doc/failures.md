# Design failures

Each entry gives what was seen, its cause and the fix, with the bench and corner that showed it.

## Array bench found no operating point (cdac, tt)
The operating point failed and fell back to a transient start, because the first pulse of s_cm started low and left X and A floating at time zero. The bench now starts in reset, with s_cm high.

## Differential vector in a measure (cdac, tt)
`meas ... find v(x_p,x_n)` reported no such vector inside the control block. The bench now builds the difference with `let` and measures that vector.

## Negative numbers in compose (adc_dc, tt)
`compose inputs values -0.93 -0.61` read the list as one expression and stored -1.54. The bench now assigns each element of the vector.

## Double clocking through the input bridge (controller co-simulation, tt)
With an unknown band of 0.45 to 0.55 of vddd on clk and 1 ns edges, a frame lasted 8 clocks instead of 16. The bridge outputs x inside the band, and Icarus counts both 0 to x and x to 1 as rising edges. clk and rst_n now switch at exactly vddd/2, and only tm, cmp and cmp2 keep the band.

## Saturated readings not flagged (controller testbench)
The first decision of a reading is taken on the freshly reset integrator, so a reading driven past full scale can end at 127 or 1 instead of 128 or 0. With the plan's rule (clip at 0 or 128) the worst case of 2.1 LSB of offset and a 2.3 LSB width gave 127 and no flag. clip is now set when either count is at most 1 or at least 127, which narrows the usable range to about ±3.94 LSB.

## Leakage of long top-plate switches on X (adc_dc, tt)
The first conversion of a -0.93 V input came out 3.7 LSB high with the X reset and S_int switches at L = 0.5 um. In the first trials X falls to about 30 mV, and a long NMOS, whose threshold is low because of the reverse short-channel effect, leaks from vcm into X with its gate at 0 V. The kit gives 1.4 nA at tt and 64 nA at ff_hot for 10 um at L = 0.5 um, against 0.12 nA and 8.4 nA at L = 0.13 um. A 10 um NMOS at L = 0.13 um still gives 2.1 kOhm at 0.5 V at ss_cold, so the top-plate switches now use minimum length.
