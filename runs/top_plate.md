# Top-plate switches: leakage at ff_hot and the A reset at ss_cold

## Cause of the ff_hot error

The x_leak bench holds X at five levels with the top-plate switches open, as in a conversion, and prints the current the switches push into X.

| Design | Command | 20 mV | 100 mV | 250 mV | 750 mV | 980 mV |
|---|---|---|---|---|---|---|
| before the repair (12 um X reset) | `signoff sim build/scratch/xl.toml x_leak --corner ff_hot --samples 0` | 44.9 nA | 5.21 nA | 0.39 nA | 0.10 nA | -0.03 nA |
| after (24 um X reset) | `signoff sim signoff/shemta.toml x_leak --corner ff_hot --samples 0` | 69.6 nA | 7.88 nA | 0.43 nA | 0.09 nA | -0.07 nA |
| after, at tt | `signoff sim signoff/shemta.toml x_leak --corner tt --samples 0` | 1.18 nA | 0.11 nA | 0.02 nA | 0.00 nA | -0.02 nA |

A full-scale bit 9 step of the cdac bench takes X to 20 mV, where 45 nA over the 70 ns before the step is read is about 1.3 LSB of charge on 2.6 pF. The ratio of the bit 9 step to twice the bit 8 step shows it (schematic array with its estimated wire loads, `signoff sim CONFIG cdac --corner ff_hot --samples 0` on scratch configurations whose top_switch cell points at each variant):

| Variant | bit 9 / (2 x bit 8) at ff_hot |
|---|---|
| before the repair (sign-off run of commit 7958966), tt | 0.99993 |
| before the repair, ff_hot | 0.99888 |
| A reset 36 um | 0.99887 |
| A reset 36 um, X capacitor of 3 Cu | 0.99958 |
| A reset 36 um, X capacitor of 6 Cu | 0.99981 |
| A and X resets 36 um, X capacitor of 6 Cu | 0.99956 |

With the capacitor X falls only to about 90 mV, where the switches leak about 7 times less, so the bit 9 shortfall shrinks from 0.57 LSB to about 0.1 LSB. The X capacitor is connected only in conversion (see the review of the changed plan in doc/design_review.rst).

## Residue on X at ss_cold

The residue bench runs the test-mode sequence of the MSB transition on the array, the bit switches, the top-plate switches and the phase generator, and prints the differential residue on X 20 ns into each phi2, in LSB of the array's own bit 0 step. Scratch variants ran as `signoff sim build/res/wN.toml residue --corner ss_cold`, each with its top_switch cell pointed at a variant, on the schematic array with estimated wire loads.

| Variant | residue_lsb at ss_cold |
|---|---|
| before the repair (12 um X and A resets) | 0.435 |
| A reset 36 um | 0.073 |
| A reset 36 um, X capacitor of 6 Cu | 0.142 |
| A and X resets 36 um, X capacitor | 0.00011 |
| A reset 36 um, X reset 24 um, X capacitor (adopted) | 0.00084 |

Before the repair the same bench gives 0.0009 LSB at tt. The X reset needed widening too, because the X capacitor lengthens its time constant.

## After the repair

On the extracted array with the adopted top-plate switches (X capacitor switched on hold), `signoff sim signoff/shemta.toml BENCH --corner CORNER --samples 0`:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| cdac dnl_max_lsb | 0.0273 | 0.0796 | 0.0787 | 0.75 |
| cdac inl_max_lsb | 0.0235 | 0.0513 | 0.0900 | 1.5 |
| residue residue_lsb | 0.0086 | 0.0082 | 0.0094 | 0.03 (top_residue) |
| adc_dc err_max_lsb | 0.46 | 0.46 | 0.46 | 2 |
| adc_dc power_uw | 6.35 | 4.77 | 9.38 | 50 at tt |

The nominal DNL at ff_hot is 0.051 LSB above tt, against 0.496 before, and the adc_dc error at ff_hot fell from 1.66 LSB to 0.46 LSB, the same eight codes as at tt. The residue rows ran with the committed vcm divider. The adc_dc runs (1616 to 1688 CPU seconds each) started before the divider was drawn 2 um wide, with the same 17 squares at 0.5 um, which the conversion codes do not see.
