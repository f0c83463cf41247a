# Shemta datasheet

Shemta is a 10-bit, 1 MS/s fully differential SAR ADC for IHP SG13G2 that measures its own static linearity. It converts a differential input of ±1 V around 0.5 V in 16 clocks of a 16 MHz clock. In test mode the same capacitor array drives a first-order incremental converter, which measures the width of each of the ten major-carrier transitions (MCT) twice, direct and inverted. Your firmware rebuilds DNL and INL from the ten count pairs with the code in `shemta/linearity.py`.

Every figure in this datasheet names the bench and the run that made it, and whether it comes from the schematic, the extracted capacitor array or the Python model. The array is drawn and extracted (capacitance only) and every analog bench simulates its extracted netlist. All other blocks are schematics, and the controller is RTL co-simulated in Icarus.

## Operating conditions

| Item | Value |
|---|---|
| vdda, and vddd of the controller | 1.2 V (1.08 V to 1.32 V) |
| Temperature | −40 °C to 85 °C |
| vrefp, vrefn | 1.0 V and 0 V, each with a source impedance under 10 Ω |
| Clock | 16 MHz, 50 % duty cycle |
| Bias current into ibias | 10 µA, used only in test mode |
| Differential input | vinp − vinn from −1 V to +1 V, common mode 0.5 V |

vrefp also feeds the common-mode divider, which draws 21 µA at tt (14 µA at ss_cold, 32 µA at ff_hot). That current through the reference's source impedance Rs shrinks the span by 2·I·Rs, so 10 Ω per pin costs at most 0.25 LSB at full scale.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vinp, vinn | analog in | differential input |
| vrefp, vrefn | analog in | references |
| ibias | analog in | 10 µA bias of the test-mode amplifier; tied to vdda inside while test mode is off |
| clk | in | 16 MHz clock |
| rst_n | in | asynchronous reset, active low |
| tm | in | test mode, synchronised inside in two clocks |
| bg | in | background calibration, synchronised inside in two clocks; tm overrides it |
| code[9:0] | out | conversion result, offset binary |
| done | out | one-clock strobe with a new code |
| mct[3:0] | out | transition of the count pair, 9 down to 0 |
| count_d[7:0], count_i[7:0] | out | direct and inverted counts |
| clip | out | a count of the pair is at or next to a rail |
| valid | out | one-clock strobe with a new count pair |
| busy | out | high while a calibration burst holds the converter, from its first wake clock to its last reading clock |
| vdda, vssa | supply | analog supply and ground |

## Conversion

A conversion takes 16 clocks. The bottom plates track the input for the first four clocks while the top plates sit at vcm, and the input is sampled on the rising edge that ends the fourth clock. Ten clocks then resolve one bit each, from the MSB down. The code and the one-clock `done` strobe appear in the 15th clock, 10 clocks after the sampling edge, and the 16th clock is spare. Conversions follow each other without a gap while tm and bg are low.

The code is offset binary: code = floor((vinp − vinn + 1 V) · 1024 / 2 V), so 512 is the first code above zero input. One LSB is 1.953 mV of differential input.

## Start-up

Bring up vdda and the references first. The common-mode reference vcm then comes up on its weak leg, which is always on, and settles within 0.5 mV in 16.3 µs at tt, 24.4 µs at ss_cold and 10.4 µs at ff_hot (the startup bench, schematic, with the top plates lumped as 13 pF). Discard the codes of the first 25 µs (400 clocks) after the references are up. Release rst_n at any time. The first conversion starts at the first clock after it.

## Self-test

Raise tm to start the test. After two clocks of synchronisation the test amplifier wakes for 32 clocks with its integrator reset. The controller then reads transitions 9 down to 0. Each transition gets a direct and an inverted reading, each a two-clock reset and 128 integration cycles of two clocks, and the pair is published with a one-clock `valid` strobe and its transition number on `mct`. A whole test takes 2 + 32 + 20 × 258 = 5194 clocks (325 µs). The amplifier then powers down and the controller waits with the array tracking the inputs and the top plates held at vcm. Lower tm to return to conversions, which restart with four clocks of tracking. Lowering tm during a test abandons it.

A reading counts the high decisions of the incremental converter, so

N_d = 64 + 16·(V_i + V_os) and N_i = 64 + 16·(V_os − V_i),

with the width V_i of transition i and the integrator offset V_os in LSB. A width of exactly 1 LSB with no offset reads 80 and 48. One count is 1/32 LSB of width. The full scale of a reading is ±4 LSB of width plus offset.

The feedback capacitor CsR is 0.2537 of a unit by the kit's capacitance law, not a quarter, and the array's unit carries 0.78 fF of fringe, so N_d − N_i grows by 31.9 counts per LSB of width at tt rather than 32. This is a gain error of the widths, which the end-point fit below removes.

## Background calibration

Raise bg with tm low to measure the widths while the converter runs. After every 256 conversions the controller inserts one burst: the test amplifier and the stiff leg of vcm wake for 32 clocks with the integrator reset, one reading runs (a two-clock reset and 128 integration cycles), and the amplifier powers down. Conversions then resume with their four clocks of tracking. `done` pauses during a burst, and `busy` is high from the first wake clock to the last reading clock, so that you can place the gap in time.

| Item | Value |
|---|---|
| Burst spacing | 256 conversions (4096 clocks) |
| Burst | 32 wake clocks and 258 reading clocks (290 clocks, 18.1 µs) |
| Codes lost a burst | about 18 (290 clocks of 16-clock frames) |
| Average conversion rate with bg high | 256 conversions every 4386 clocks, 934 kS/s |
| Calibration round | 20 bursts, 87,720 clocks (5.5 ms) |

The bursts step through the twenty readings in the order of the self-test (transition 9 direct, 9 inverted, 8 direct and so on), and each pair is published with `valid` after its inverted reading, exactly as in test mode. The direct count waits in the controller for the inverted reading of the next burst. After transition 0 the round starts again at transition 9. While bg is low between bursts the round restarts at transition 9, so a pair never joins readings from either side of a pause. Lowering bg ends the mode after the burst in progress. Raising tm starts a full test at once, also during a burst, and lowering tm returns to conversions.

The burst bench starts the converter in the last clocks of a burst and converts four DC inputs after it, while the amplifier and the stiff leg turn off under the first conversion (see Performance).

## Rebuilding DNL and INL in firmware

For each of the ten pairs:

1. If `clip` is set, run the test again. A pair that clips twice means that the width plus the offset lies beyond the reading's ±4 LSB, and the self-test has failed for that part.
2. Take the width V_i = (N_d − N_i)/32 LSB. V_os = (N_d + N_i − 128)/32 LSB is the integrator offset, which you can log and otherwise ignore.

Then rebuild the bit weights from the bottom up, W_0 = V_0 and W_i = V_i + (W_0 + … + W_(i−1)). The lower edge of code k lies at T(k) = Σ b_i(k)·W_i, where b_i(k) are the bits of k. With the end-point LSB L = (T(1023) − T(1))/1022,

INL(k) = (T(k) − T(1))/L − (k − 1) and DNL(k) = (T(k + 1) − T(k))/L − 1.

`shemta/linearity.py` holds this code: `width_from_counts`, `weights_from_widths`, `inl` and `dnl`. The rebuild assumes that the converter's errors are those of its bit weights, which is what a capacitor array gives.

## Power

At 1 MS/s with tm and bg low, vdda draws 7.27 µW at tt, 5.58 µW at ss_cold and 10.45 µW at ff_hot (adc_dc, schematic with the extracted array, the CI run of e462d9f). The references draw 13.1, 13.3 and 13.4 µW, which is mostly the switching of the array. The controller on vddd takes 39.6 µW at the typical Liberty corner, from the routed netlist with the activity of a gate-level simulation of conversions (the flow bench). Its clock gates hold every register still that a mode does not use.

The common-mode reference draws the following from vrefp. Its stiff leg is on only while the test amplifier is on (ota_en high), in test mode and in the bursts of background calibration. The figures are from `signoff sim signoff/shemta.toml vcm_gen --corner tt,ss_cold,ff_hot` (schematic, nominal devices).

| vrefp current of vcm_gen | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion (weak leg) | 1.96 µA | 1.35 µA | 3.04 µA |
| Test mode and bursts (both legs) | 22.6 µA | 15.6 µA | 34.4 µA |

With bg high the test circuitry is on for 290 of every 4386 clocks (6.61 %). The test amplifier and its bias draw 168.0, 150.6 and 181.3 µA when on (ota_wake, the CI run of e462d9f), so they add the following to the figures above. The controller's figure is for a whole burst period.

| Added with bg high | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda, test amplifier (on-current × vdda × 6.61 %) | 13.3 µW | 10.8 µW | 15.8 µW |
| vrefp, stiff leg ((both legs − weak leg) × 1 V × 6.61 %) | 1.36 µW | 0.94 µW | 2.07 µW |
| vddd, controller at the typical Liberty corner | 45.1 µW in all, 5.5 µW more than in conversion | | |

In conversion vcm now comes from the weak leg alone, so the kick that the top plates give it when they are reset at the start of tracking is not restored before they are sampled. vcm sits up to 83 mV away from 0.5 V at the sampling edge after some codes (the burst bench, runs/burst.md). The kick is common mode. The weak leg is the only change to the conversion path in this version, and in adc_dc two of the eight inputs changed code by one: +0.42 V, 0.04 LSB above its code's lower edge, reads one code lower at tt and ff_hot, and −0.93 V, 0.16 LSB below the next edge, reads one code higher at ff_hot. The worst error rose from 0.46 to 0.54 LSB at tt and to 0.66 LSB at ff_hot. Whether the kick moves these transitions was not traced.

## Performance

The table below is written by `scripts/datasheet_table.py` from `spec/values.csv` of `signoff run signoff/shemta.toml` in a clean clone of commit e462d9f, run by `.ci/run`, which holds the design described here. Each corner column holds the worst figure at that corner (over the mismatch samples where a row has them), and the margin is that of the worst corner. The controller's rows come from one flow run, which times its own slow and fast Liberty corners, and appear under tt. The conversion rows (adc_dc_typical, adc_dc and burst_conversions) use nominal devices, and the SAR comparator's random offset from device mismatch (about 1.4 LSB, design review S9) is not in them.

<!-- performance table: begin -->
| Row | tt | ss_cold | ff_hot | Limit | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|
| MSB width, direct-and-inverted count, model against transistors (agreement) | 0 |  |  | at most 2 counts | 2 counts | schematic and extracted array, against the model | agree |
| MSB width count, model against transistors, within a quarter LSB at every corner (agreement_corners) | 0 | 2 | 0 | at most 8 counts | 6 counts | schematic and extracted array, against the model | agree |
| Eight DC conversions over full scale, worst error, typical corner (adc_dc_typical) | 0.54 |  |  | at most 2 LSB | 1.46 LSB | schematic, extracted array | adc_dc |
| Eight DC conversions over full scale, worst error (adc_dc) | 0.54 | 0.46 | 0.66 | at most 2 LSB | 1.34 LSB | schematic, extracted array | adc_dc |
| Analog supply power at 1 MS/s, test circuitry powered down (power) | 7.265 |  |  | at most 50 uW | 42.73 uW | schematic, extracted array | adc_dc |
| DNL from measured bit weights, largest magnitude (cdac_dnl) | 0.02733 | 0.0789 | 0.07865 | at most 0.75 LSB | 0.6711 LSB | schematic, extracted array | cdac |
| INL from measured bit weights, largest magnitude (cdac_inl) | 0.02354 | 0.05118 | 0.09029 | at most 1.5 LSB | 1.41 LSB | schematic, extracted array | cdac |
| DNL from measured bit weights, every mismatch sample (cdac_dnl_mismatch) | 0.3249 (worst of 10) |  |  | at most 0.75 LSB | 0.4251 LSB | schematic, extracted array | cdac |
| INL from measured bit weights, every mismatch sample (cdac_inl_mismatch) | 0.2463 (worst of 10) |  |  | at most 1.5 LSB | 1.254 LSB | schematic, extracted array | cdac |
| OTA DC gain in the integrator loop, loaded by the second comparator (ota_gain) | 70.2 | 69.06 | 70.91 | at least 60 dB | 9.061 dB | schematic, extracted array | ota_loop |
| Integrator loop phase margin, worst of the integrating and holding phases (ota_pm) | 68.03 | 67.36 | 68.63 | at least 60 deg | 7.358 deg | schematic, extracted array | ota_loop |
| Common-mode feedback loop phase margin, worst of both CMFB phases (stability shown) (ota_cm_pm) | 92.92 | 93 | 93.01 | at least 45 deg | 47.92 deg | schematic, extracted array | ota_loop |
| Gain-boosting loop phase margin, worst booster, each loop broken at its output (stability shown) (ota_boost_pm) | 62.11 | 61.39 | 62.61 | at least 45 deg | 16.39 deg | schematic, extracted array | ota_loop |
| Output error after wake-up and after a saturated reading, each followed by its reset (ota_wake) | 12.49 | 6.556 | 12.81 | at most 20 mV | 7.186 mV | schematic, extracted array | ota_wake |
| OTA input offset magnitude, every mismatch sample (ota_offset) | 1.224 (worst of 10) | 1.2 (worst of 10) | 1.242 (worst of 10) | at most 3.9 mV | 2.658 mV | schematic | ota_offset |
| Model, 100 mismatched instances: worst RMS difference of rebuilt and all-code INL (selftest) | 0.01773 | 0.0159 | 0.01446 | at most 0.25 LSB | 0.2323 LSB | model, from schematic benches and the extracted array | model |
| Model SNDR with extracted weights (sndr) | 60.37 | 61.17 | 59.27 | at least 59 dB (stretch) | 0.269 dB | model, from schematic benches and the extracted array | model |
| Self-checking controller bench, failed checks (logic_failures) | 0 |  |  | at most 0 | 0 | RTL in Icarus | logic |
| Self-checking controller bench, checks made (logic_checks) | 1.553e+06 |  |  | at least 1024 | 1.552e+06 | RTL in Icarus | logic |
| Output bits unknown after reset in Icarus (logic_reset) | 0 |  |  | at most 0 | 0 | RTL in Icarus | logic |
| Routed controller, detailed-route violations (flow_routing) | 0 |  |  | at most 0 | 0 | routed controller | flow |
| Routed controller, antenna violations (flow_antenna) | 0 |  |  | at most 0 | 0 | routed controller | flow |
| Setup slack at the slow corner with a 5% derate (flow_slow_setup) | 16.92 |  |  | at least 0 ns | 16.92 ns | routed controller | flow |
| Hold slack at the slow corner with a 5% derate (flow_slow_hold) | 0.2984 |  |  | at least 0 ns | 0.2984 ns | routed controller | flow |
| Setup slack at the fast corner with a 5% derate (flow_fast_setup) | 17.84 |  |  | at least 0 ns | 17.84 ns | routed controller | flow |
| Hold slack at the fast corner with a 5% derate (flow_fast_hold) | 0.0931 |  |  | at least 0 ns | 0.0931 ns | routed controller | flow |
| Controller power from the routed netlist (controller_power) | 39.62 |  |  | none (stretch) |  | routed controller | flow |
| Four DC conversions after a calibration burst, worst error against the ideal code (burst_conversions) | 0.46 | 0.46 | 0.54 | at most 2 LSB | 1.46 LSB | schematic, extracted array | burst |
| Differential residue on X at the end of phi1 in test mode, from the array, switches and phase generator (top_residue) | 0.008587 | 0.008184 | 0.009293 | at most 0.03 LSB | 0.02071 LSB | schematic, extracted array | residue |
<!-- performance table: end -->

### Self-test accuracy

The model bench draws 100 instances at each corner, with every unit capacitor of both sides mismatched by the kit's MIM law (0.14 % for a unit) around the weights rebuilt from the array's pattern widths, and the integrator offset at ±3.9 mV (about 2.2 LSB a cycle). The worst RMS difference between the INL rebuilt from the ten count pairs and the all-code INL of the same instance is 0.0177 LSB (instance 79 at tt), against 0.0159 LSB at ss_cold and 0.0145 LSB at ff_hot. No pair clipped. The rebuild is limited by the counts' quantisation of 1/32 LSB, not by the amplifier, whose 69 to 71 dB of gain leaks 0.5 % to 0.6 % of the state a cycle.

The SNDR of a coherent full-scale sine through the model, with the rebuilt weights, is 60.4 dB at tt, 61.2 dB at ss_cold and 59.3 dB at ff_hot. The comparator noise in it, 0.29, 0.18 and 0.40 mV rms at X, is an estimate from .noise, and the attenuation of X raises it at the input to 0.19, 0.12 and 0.26 LSB. Sampling kT/C adds about 0.03 LSB.

### Model against transistors

The agree bench reads transition 9 on transistors, direct and inverted as two ngspice processes, and compares the pair with the model's reading of the width that the mct_steps bench measures at the same corner, with X held near vcm as it is when a transition is read.

| Corner | Transistors N_d, N_i | Model N_d, N_i | Model before rounding | MSB pattern width | count_diff | Ordering margin |
|---|---|---|---|---|---|---|
| tt | 80, 48 | 80, 48 | 79.87, 48.13 | 0.996 LSB | 0 | 2.24 ns |
| ss_cold | 78, 50 | 79, 49 | 79.02, 48.98 | 0.943 LSB | 2 | 2.64 ns |
| ff_hot | 81, 47 | 81, 47 | 81.56, 46.45 | 1.103 LSB | 0 | 1.99 ns |

The pairs come from the sign-off run named under Performance. At ff_hot the transistors read 82 and 46 in the CI run of efa971e, before the S_int delay chain was gated with ota_en (which made ck_dly faster and moved S_int's close from 12.4 to 11.8 ns after the array lines there) and before the weak leg was added to vcm_gen. Which of the two moved the reading was not separated. At ss_cold the reading is about 0.93 of the pattern width for every transition (transition 8 also reads 78 and 50, against 79 and 49 from the model), a common factor that the model does not carry yet. It widens the reading's full scale rather than narrowing it. runs/agree.md gives the readings of transitions 9, 8 and 4 at ss_cold before and after the phase generator's S_int was moved to about 13 ns after the array lines.

## Curves

Codes of the eight DC inputs of the adc_dc bench against their inputs, at tt (schematic with the extracted array):

![Codes against input](adc_dc_codes.png)

Loop gain and phase of the integrator in phi2, at tt (ota_loop, schematic with the extracted array):

![Integrator loop gain](ota_loop_gain.png)

Rebuilt INL against all-code INL of the worst of 100 self-test instances of the model at the worst corner (model bench):

![Self-test INL](selftest_inl.png)

The drawn capacitor array, 193.3 µm by 173.3 µm with 170 dummy units (layout/cdac_array.py):

![Capacitor array](cdac_array.png)

`make plots` draws the first three from the last `signoff run`, with `scripts/plots.py`.

## Limits of use

The amplifier's output common mode after its reset holds the ota_wake row at the three corners of the specification but not at three crossings outside them: 23.2 mV at ss 1.08 V 85 °C, 45.6 mV at ff 1.08 V 85 °C and 56.5 mV at ff 1.32 V −40 °C against 20 mV (runs/crossings.md). Keep the test to the specification's corners until that is repaired.
