# Model and MSB reading at the three corners

Every figure below comes from `signoff run signoff/shemta.toml` in a clean clone of commit 0fbb122 (`git clone` of the repository, then `make all` and the run), the sign-off run of the datasheet. The transistor readings are the schematic with nominal devices and the extracted array. The CPU times were read from the ngspice processes every 20 s while they ran, eight or more processes sharing 8 cores.

## Agree bench

| Corner | Transistors N_d, N_i | Model N_d, N_i | MSB width from the cdac weights | count_diff | Limit | margin_ns | CPU s, direct and inverted | Wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 80, 48 | 79, 49 | 0.9727 LSB | 2 | 2 (agreement), 8 | 2.22 | 2548, 2533 | 3082 |
| ss_cold | 82, 47 | 78, 50 | 0.9204 LSB | 7 | 8 | 2.68 | 1961, 1924 | 2417 |
| ff_hot | 82, 46 | 79, 49 | 0.9526 LSB | 6 | 8 | 2.04 | 2393, 2390 | 2698 |

The model's parameters at each corner, as the bench printed them:

| Corner | Unit (MIM) | CsR | Cf | Reset in phi1 | Feedback | OTA gain | Leak a cycle | Comparator noise |
|---|---|---|---|---|---|---|---|---|
| tt | 79.70 fF (78.91) | 20.02 fF | 157.82 fF | 2800 fF | 4.0185 LSB | 70.20 dB | 0.00548 | 288 uV |
| ss_cold | 71.92 fF (71.14) | 18.07 fF | 142.27 fF | 2541 fF | 4.0205 LSB | 69.06 dB | 0.00629 | 182 uV |
| ff_hot | 87.47 fF (86.69) | 21.96 fF | 173.38 fF | 3059 fF | 4.0169 LSB | 70.91 dB | 0.00502 | 396 uV |

At tt the continuous counts are 79.49 and 48.51, half way between integers, so the model and the transistors round to opposite sides and differ by 2 counts, the agreement row's limit. An earlier run of the same transistor deck on commit c596831 (the comparator with 4.4 um integration capacitors) read the same 80 and 48 in 2663 and 2612 CPU s.

At ss_cold and ff_hot the transistors read the MSB 1.10 and 1.13 LSB wide (35 and 36 counts), against 0.92 and 0.95 LSB from the cdac weights. Both are inside the quarter LSB of agreement_corners. The deck uses reltol 1e-3, which was compared with 1e-4 at tt only (runs/mct_msb_tt.md), and the same tolerance moved adc_dc codes at ss_cold (runs/adc_dc_tt.md). The two ss_cold readings were run again with reltol 1e-4: copies of the sign-off run's decks (build/tight/direct and build/tight/inverted) with only the option line changed, each `ngspice -b run.sp` with signoff's init folder in SPICE_USERINIT_DIR. They read 81 and 47 (34 counts, 1.07 LSB) and margin_ns 2.66, against 82 and 47 at reltol 1e-3, in 4624 and 4676 CPU s. The tolerance moves the reading by one count, so most of the 0.15 to 0.18 LSB between the transistors and the weights at the extreme corners comes from the circuit or from what the model leaves out, and its cause is open.

## Model bench

| Corner | inl_err_rms_lsb (worst of 100) | Worst instance | Clipped pairs | sndr_db | Sampling noise | SAR comparator noise at the input |
|---|---|---|---|---|---|---|
| tt | 0.01837 | 44 | 0 | 60.29 | 0.0329 LSB | 0.1875 LSB |
| ss_cold | 0.01575 | 75 | 0 | 61.09 | 0.0306 LSB | 0.1191 LSB |
| ff_hot | 0.01325 | 60 | 0 | 59.23 | 0.0343 LSB | 0.2568 LSB |

The comparator noise is an estimate from .noise. With the 4.4 um integration capacitors of commit c596831 the same bench gave 59.56, 60.72 and 58.37 dB (`signoff sim signoff/shemta.toml model --corner C` before the change), and 59.23 dB at ff_hot with 6.2 um in a scratch configuration (`signoff sim build/cmp/cmp.toml model --corner ff_hot --out build/cmp/m_ff_hot`).

The planted fault tests/faults/csr_quarter_side.patch (CsR drawn 1.8 um square) gave a feedback of 1.03 LSB and 1000 clipped pairs of 1000 in a scratch run at tt (`signoff sim build/probe/model_fault.toml model --corner tt`), and the sign-off run above counted it as caught by selftest. The same run did not count the logic fault as caught: under the fault the testbench printed 6231 failures and returned 1, so the bench's command exited non-zero and signoff took the run as one that gave no value. The sign-off's logic bench is now `make -s logic-figures`, which fails only when the testbench did not run. Its verdict was therefore SIGNOFF FAIL on the faults item, with all 26 rows of the specification met; it took 89 minutes of wall time and 528 CPU minutes.
