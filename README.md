# Shemta

Shemta is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 that measures its own static linearity. It samples on the bottom plates of a split capacitor array (5 + 5 bits with a bridge) and resolves one bit per clock with a StrongArm comparator. In test mode the same array becomes the input branch of a first-order incremental converter, built from a folded-cascode OTA, a second StrongArm and a feedback multiplexer. The controller measures the width of each of the ten major-carrier transitions (MCT) twice, direct and inverted, and reports the count pairs. Firmware rebuilds DNL and INL from them with the code in `shemta/linearity.py`.

```
 vinp, vinn ──► bit_switch ──► cdac_array ──X──► comparator ──cmp──────────┐
 vrefp, vrefn ─►  (sample,      (5+5 bits,  │                               │
                  ref legs)     bridge,     │ S_int (top_switch)            ▼
                                shunt)      └──► integrator ◄─► ota ──► comparator ──cmp2──► controller
 vcm_gen ──► vcm (tops, mux)                     ▲ CsR                                    (SystemVerilog,
 clk ──► phase_gen ◄── controller lines          └── fb_mux ◄── up, fb_on                  d_cosim)
```

## Quick start

You need the machine's tools: ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Python 3.11 with numpy, scipy, matplotlib and pytest comes from `requirements.txt`.

| Command | What it does |
|---|---|
| `make run` | builds the controller and converts eight DC inputs on transistors at tt, then prints the codes |
| `make test` | runs pytest, the controller testbench and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make msb` | reads the MSB transition direct and inverted on transistors at tt and prints the count pair (about 85 CPU minutes, outside CI) |

`bash .ci/run` installs what the tests need on a fresh machine and then calls `make test`.

## Results

All figures below come from the schematic (no layout is drawn yet), with nominal devices unless a row says samples. The array is the schematic with estimated wire loads, not an extracted layout. The adc_dc, cdac, ota and logic rows come from `signoff run signoff/shemta.toml`, which `make test` runs. No row of the sign-off uses mct_msb, comparator or comparator_noise, so those figures come from `signoff sim signoff/shemta.toml BENCH --corner tt` (`make msb` for mct_msb).

| Figure | tt | ss_cold | ff_hot | Limit or budget | Bench |
|---|---|---|---|---|---|
| DC error, worst of eight conversions | 0.46 LSB | 0.46 LSB | 1.66 LSB | 2 LSB | adc_dc |
| vdda power at 1 MS/s, test circuitry off | 6.2 uW | 4.7 uW | 9.2 uW | 50 uW at tt | adc_dc |
| vrefp power, reported apart | 12.6 uW | 12.0 uW | 14.2 uW | | adc_dc |
| node A, lowest and highest | 0.009 V, 0.985 V | 0.002 V, 0.979 V | 0.010 V, 0.985 V | | adc_dc |
| array DNL from the bit weights | 0.028 LSB | 0.025 LSB | 0.524 LSB | 0.75 LSB | cdac |
| array INL from the bit weights | 0.032 LSB | 0.017 LSB | 0.298 LSB | 1.5 LSB | cdac |
| array DNL and INL, worst of 10 mismatch samples | 0.347 LSB, 0.188 LSB | | | 0.75 LSB, 1.5 LSB | cdac |
| OTA DC gain in the integrator loop | 70.1 dB | 68.9 dB | 70.9 dB | 60 dB | ota_loop |
| loop phase margin, worst of phi1 and phi2 | 67.9 deg | 67.2 deg | 68.6 deg | 60 deg | ota_loop |
| OTA offset, worst of 10 samples | 1.74 mV | | | 3.9 mV | ota_offset |
| MSB reading on transistors, direct and inverted counts | 80, 48 | | | | mct_msb |
| MSB width from the counts, (N_d − N_i)/32 | 1.00 LSB (count_diff 32) | | | within 8 counts of 32 × 0.987 LSB = 31.6, the cdac weights at tt | mct_msb |
| smallest ordering margin of the test-mode switches | 2.18 ns | | | 0.5 ns budget | mct_msb |
| SAR comparator decision time at 1 mV | 3.9 ns | | | 20 ns budget | comparator |
| SAR comparator energy a decision | 165 fJ | | | 0.3 pJ budget | comparator |
| comparator input noise, an estimate from .noise | 0.37 mV rms | | | 0.4 mV budget | comparator_noise |
| controller testbench | 161660 checks, 0 failures, 0 unknown after reset | | | | logic |

The whole sign-off run (`make test`) made every adc_dc, cdac and OTA figure above again, at the three corners and with the mismatch samples, in 28 minutes on 8 cores (157 CPU minutes, the whole of `.ci/run` in a clean clone). The figures are those of the earlier run, except the tt power, now 6.22 uW. Its OTA offset over 30 samples (10 at each corner) is 1.81 mV at worst. The ff_hot DC error is largest at the -0.93 V input, where X falls to about 30 mV in the first trial. Leakage of the top-plate switches is the likely cause, not yet shown (see doc/failures.md).

CPU time of one run at tt, one ngspice thread: adc_dc 28 min with trtol restored (47 min of wall time before, runs/adc_dc_tt.md), mct_msb 83 min, cdac 2.3 min, ota_wake 89 s, ota_loop 12 s, ota_offset 6 to 10 s a sample, comparator 4 s, logic 2 s.

What is not built yet (the model and its self-test rows, the agree bench, the controller's flow, the array layout, the planted faults, the datasheet and the crossing runs) is listed in `signoff/pending`, which `make test` prints.

## Conversion

A conversion takes 16 clocks of 16 MHz. The bottom plates track the inputs for four clocks while the top plates X and A sit at vcm. The phase generator opens the top-plate switches first and the input gates about 1.8 ns later (1.79 ns in the phase_gen bench at tt, schematic). Ten clocks then resolve one bit each: the controller moves the array on the rising edge and the comparator fires on the falling edge. The code and a one-clock `done` strobe appear in the 15th clock.

Each bit has one array line. When `dac[i]` is 1 the P-side group goes to vrefp and the N-side group to vrefn. A termination unit on each LSB array samples with the others and then stays at vrefn (P) or vrefp (N), so the step is exactly 2 V/1024.

## Self-test

Test mode starts when `tm` rises. The OTA wakes for 32 clocks, then the controller reads transitions 9 down to 0, each direct and then inverted. A reading is a two-clock reset followed by 128 integration cycles of two clocks. In phi1 X, A and the CsR top plates are held at vcm and the array takes pattern A (bit i set). In phi2 they float, the array moves to pattern B (bit i clear, lower bits set) in the middle of the clock, fb moves at the same time, and S_int closes about 2.5 ns later, so input and feedback charge reach the summing node together.

A reading gives N = 64 + 16 (V + Vos) direct and 64 + 16 (Vos − V) inverted, with the width V and the offset Vos in LSB. So V = (Nd − Ni)/32 and Vos = (Nd + Ni − 128)/32. A +1 LSB width with no offset gives 80 and 48. `clip` is set when either count is at most 1 or at least 127.

| Output | Width | Meaning |
|---|---|---|
| code | 10 | conversion result |
| done | 1 | one-clock strobe with a new code |
| mct | 4 | transition of the count pair |
| count_d, count_i | 8 each | direct and inverted counts |
| clip | 1 | a count is at or next to a rail, so repeat or discard the pair |
| valid | 1 | one-clock strobe with a new count pair |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, `adc.sp` (top level) and `controller.sp` (co-simulation wrapper) |
| rtl/ | `controller.sv` and its self-checking testbench |
| benches/ | ngspice decks |
| shemta/ | Python product code: linearity and the cdac post script |
| scripts/ | the generator of `spice/cdac_array.sp`, whose output is committed |
| tests/ | pytest |
| signoff/ | `shemta.toml`, the locked limits and `pending` |
| doc/ | `design_review.rst`, `failures.md` |
| runs/ | records of runs made outside CI, each with its command |
