# Transition pattern steps

The mct_steps bench (`benches/mct_steps.sp`) applies each transition's pattern pair to the array, bit switches, top switches and SAR comparator after a reset, as a reading does, and prints the differential step on X 70 ns after the array moves, in both directions. The model and the agree bench divide the steps by the cdac bench's LSB (the sum of its single-bit steps over 1024) to get the widths.

## Settings

Four settings at tt, on the schematic with the extracted array, each `signoff sim CONFIG mct_steps --corner tt --samples 0` on scratch copies of the deck, normalised by the same cdac run (`signoff sim signoff/shemta.toml cdac --corner tt --samples 0`). CPU times were taken while nine to eleven other ngspice processes shared the 8 cores.

| Setting | CPU time | Widths 0 to 9, direct (LSB) | Widths 0 to 9, inverted (LSB) |
|---|---|---|---|
| reset 40 ns, step at 60 ns, reltol 1e-6, step limit 0.1 ns | 285 s | 0.99935 1.00375 0.99933 0.99357 0.99209 1.00480 1.00841 1.01468 1.00325 0.99631 | 0.99935 1.00375 0.99933 0.99357 0.99209 1.00477 1.00840 1.01465 1.00325 0.99630 |
| the same with reltol 1e-5 | 329 s | the same to 1e-5 | the same to 1e-5 |
| reset 5 ns, step at 20 ns, reltol 1e-5, step limit 0.1 ns | 239 s | the same to 1e-5 | 0.99935 1.00375 0.99933 0.99357 0.99209 1.00477 1.00839 1.01465 1.00325 0.99630 |
| reset 5 ns, step at 20 ns, reltol 1e-5, step limit 0.5 ns (committed) | 94 s | 0.99935 1.00376 0.99934 0.99357 0.99209 1.00480 1.00842 1.01469 1.00326 0.99634 | 0.99935 1.00375 0.99933 0.99357 0.99209 1.00478 1.00840 1.01465 1.00324 0.99627 |

The committed setting moves no width by more than 4e-5 LSB from the first. At tt the single-bit weights give an MSB width of 0.9727 LSB and the pattern pair 0.9963 LSB.

## Superposition at ff_hot

A copy of the deck whose control block steps 32 codes instead of the transitions (each from code c to c - 1, as the array moves when the SAR's decision at that level flips) ran at ff_hot (`signoff sim CONFIG codes --corner ff_hot --samples 0` on a scratch configuration under build/ that adds the copy as a bench, twice with 16 codes). The prediction is the sum of the weights over the bits that change, with the weights rebuilt from the pattern widths of the model bench's run at ff_hot (`signoff sim signoff/shemta.toml model --corner ff_hot --samples 0`), and beside it the single-bit weights of the cdac bench in the same run. Half the codes carry into the LSB array (lowest set bit 0 to 4), half into the MSB array (lowest set bit 5 to 8).

| Code | Bits | Pattern step (LSB) | Rebuilt weights | Difference | Single-bit weights |
|---|---|---|---|---|---|
| 37 | 0000100101 | 0.9974 | 0.9973 | +0.0000 | 0.9973 |
| 100 | 0001100100 | 0.9973 | 0.9973 | +0.0000 | 0.9973 |
| 161 | 0010100001 | 0.9974 | 0.9973 | +0.0000 | 0.9973 |
| 230 | 0011100110 | 1.0022 | 1.0022 | +0.0000 | 1.0022 |
| 300 | 0100101100 | 0.9973 | 0.9973 | +0.0000 | 0.9973 |
| 365 | 0101101101 | 0.9974 | 0.9973 | +0.0000 | 0.9973 |
| 430 | 0110101110 | 1.0022 | 1.0022 | +0.0000 | 1.0022 |
| 497 | 0111110001 | 0.9974 | 0.9973 | +0.0000 | 0.9973 |
| 560 | 1000110000 | 0.9893 | 0.9892 | +0.0000 | 0.9890 |
| 622 | 1001101110 | 1.0022 | 1.0022 | +0.0000 | 1.0022 |
| 690 | 1010110010 | 1.0022 | 1.0022 | +0.0000 | 1.0022 |
| 755 | 1011110011 | 0.9974 | 0.9973 | +0.0001 | 0.9973 |
| 820 | 1100110100 | 0.9973 | 0.9973 | +0.0001 | 0.9973 |
| 888 | 1101111000 | 0.9910 | 0.9909 | +0.0001 | 0.9910 |
| 950 | 1110110110 | 1.0022 | 1.0022 | +0.0000 | 1.0022 |
| 1011 | 1111110011 | 0.9974 | 0.9973 | +0.0001 | 0.9973 |
| 32 | 0000100000 | 1.1140 | 1.1138 | +0.0002 | 1.0687 |
| 96 | 0001100000 | 1.1140 | 1.1138 | +0.0002 | 1.0687 |
| 160 | 0010100000 | 1.1140 | 1.1138 | +0.0002 | 1.0687 |
| 192 | 0011000000 | 1.1179 | 1.1178 | +0.0002 | 1.0726 |
| 224 | 0011100000 | 1.1140 | 1.1138 | +0.0002 | 1.0687 |
| 320 | 0101000000 | 1.1179 | 1.1178 | +0.0002 | 1.0726 |
| 384 | 0110000000 | 1.1244 | 1.1241 | +0.0004 | 1.0787 |
| 448 | 0111000000 | 1.1180 | 1.1178 | +0.0002 | 1.0726 |
| 576 | 1001000000 | 1.1180 | 1.1178 | +0.0002 | 1.0726 |
| 640 | 1010000000 | 1.1245 | 1.1241 | +0.0004 | 1.0787 |
| 704 | 1011000000 | 1.1180 | 1.1178 | +0.0002 | 1.0726 |
| 768 | 1100000000 | 1.1116 | 1.1116 | -0.0001 | 1.0639 |
| 832 | 1101000000 | 1.1180 | 1.1178 | +0.0003 | 1.0726 |
| 896 | 1110000000 | 1.1245 | 1.1241 | +0.0005 | 1.0787 |
| 960 | 1111000000 | 1.1181 | 1.1178 | +0.0003 | 1.0726 |
| 992 | 1111100000 | 1.1142 | 1.1138 | +0.0003 | 1.0687 |

The rebuilt weights predict every step within 0.0005 LSB. The single-bit weights miss every carry into the MSB array by 0.045 to 0.046 LSB at ff_hot, which move X by a few mV. A single-bit step of the MSB array moves each X by up to 0.38 V, towards the levels where the x_leak bench finds the off switches leaking tens of nA at ff_hot (runs/top_plate.md).
