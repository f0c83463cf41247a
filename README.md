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

You need the machine's tools: ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module under `$PYTHON_EXE` (for the array layout), and `signoff`, the project's sign-off command, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Python 3.11 with numpy, scipy, matplotlib and pytest comes from `requirements.txt`.

| Command | What it does |
|---|---|
| `make run` | builds the controller and converts eight DC inputs on transistors at tt, then prints the codes |
| `make test` | runs pytest, the controller testbench and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make msb` | reads the MSB transition direct and inverted on transistors at tt and prints the count pair (about 90 CPU minutes, outside CI) |

`bash .ci/run` installs what the tests need on a fresh machine and then calls `make test`.

## Results

The capacitor array is drawn by `layout/cdac_array.py` and every bench of the converter (cdac, adc_dc, residue, the OTA benches and mct_msb) simulates its extracted netlist, capacitance only. All other blocks are schematics. The figures use nominal devices unless a row says samples. The adc_dc, cdac, residue and OTA rows come from `signoff run signoff/shemta.toml`, which `make test` runs, and were made again by `signoff sim signoff/shemta.toml BENCH --corner CORNER --samples 0` as listed in runs/. No row of the sign-off uses mct_msb, comparator, comparator_noise or phase_gen, so those figures come from `signoff sim` (`make msb` for mct_msb).

| Figure | tt | ss_cold | ff_hot | Limit or budget | Bench |
|---|---|---|---|---|---|
| DC error, worst of eight conversions | 0.46 LSB | 0.46 LSB | 0.46 LSB | 2 LSB | adc_dc, extracted array |
| vdda power at 1 MS/s, test circuitry off | 6.35 uW | 4.77 uW | 9.38 uW | 50 uW at tt | adc_dc, extracted array |
| array DNL from the bit weights | 0.027 LSB | 0.080 LSB | 0.079 LSB | 0.75 LSB | cdac, extracted array |
| array INL from the bit weights | 0.024 LSB | 0.051 LSB | 0.090 LSB | 1.5 LSB | cdac, extracted array |
| residue on X at the end of phi1, MSB reading | 0.0086 LSB | 0.0082 LSB | 0.0094 LSB | 0.03 LSB (project row) | residue, extracted array |
| drawn array alone, DNL | 0.012 LSB | | | 0.75 LSB | array (signoff/cdac_array.toml) |
| worst coupling from a switched net to X, beyond the units' own share | 0.111 fF (b_n9 to x_p) | | | 0.25 fF | scripts/array_coupling.py on `signoff extract` |
| OTA DC gain in the integrator loop | 70.2 dB | 69.1 dB | 70.9 dB | 60 dB | ota_loop |
| OTA offset, worst of 10 samples at each corner | 1.22 mV | 1.31 mV | 1.12 mV | 3.9 mV | ota_offset |
| loop phase margin, worst of phi1 and phi2 | 68.0 deg | 67.4 deg | 68.6 deg | 60 deg | ota_loop |
| common-mode loop phase margin | 92.9 deg | 93.0 deg | 93.0 deg | 45 deg | ota_loop |
| booster loop phase margin, worst booster | 62.1 deg | 61.4 deg | 62.6 deg | 45 deg | ota_loop |
| output error 94 ns after the reset opens | 12.7 mV | 6.8 mV | 13.5 mV | 20 mV | ota_wake |
| MSB reading on transistors, direct and inverted counts | 80, 48 | | | | mct_msb |
| smallest ordering margin of the test-mode switches | 2.23 ns | | | 0.5 ns budget | mct_msb |
| smallest ordering margin of the phase generator alone | 1.68 ns | 1.82 ns | 1.68 ns | 0.5 ns budget | phase_gen |
| SAR comparator decision time at 1 mV | 3.9 ns | | | 20 ns budget | comparator |
| comparator input noise, an estimate from .noise | 0.37 mV rms | | | 0.4 mV budget | comparator_noise |
| controller testbench | 161660 checks, 0 failures | | | | logic |

The drawn array measures 193.3 um by 173.3 um (33,499 um2) with 170 dummy units, and passes the kit's DRC and LVS in `signoff run signoff/cdac_array.toml`. Magic extracts each unit's top-plate fringe to its own bottom plate as a separate capacitor (0.78 fF a unit, 12.6 fF from bit 9 to its own X). That charge scales with the units exactly like the MIM, so the coupling figure counts only what exceeds it and what reaches the other side's X. The trim MIM on each A (5.88 um) makes C_A 31 bridges, counting 41 fF of the top-plate switches on A.

The MSB reading gives count_diff 32 against 31.6 from the cdac weights at tt, and reads the same with vcm from an ideal source (runs/vcm.md). The vcm divider draws 21 uA from vrefp at tt (14 uA at ss_cold, 32 uA at ff_hot), so keep each reference's source impedance under about 10 Ohm: the divider current through it shrinks the span by 2 I Rs. The crossings (ss at 85 C, ff at 1.08 V and 85 C, ff at -40 C, ss devices with bcs passives, ff devices with wcs passives) are in runs/crossings.md.

The whole sign-off (`make test`, inside `.ci/run`) runs every row at the three corners with the mismatch samples and the planted faults. Its longest runs are adc_dc at each corner, about 26 to 28 CPU minutes each at one thread, so it needs about half an hour of wall time on 8 cores. The crossings showed that the OTA's output common mode after the reset is not robust: at ss 85 C, at ff 1.08 V 85 C and at ff -40 C the ota_wake figure reads 23 to 57 mV against 20 mV (runs/crossings.md, listed in `signoff/pending`).

CPU time of one run at tt, one ngspice thread: adc_dc 26 to 28 minutes, mct_msb 83 to 91 minutes, residue about 4 minutes, cdac about 3 minutes, ota_wake 2 to 5 minutes, ota_loop 85 s, phase_gen about 2 minutes, comparator 4 s, logic 2 s. The array's whole analog configuration takes under 20 s.

What is not built yet (the model and its self-test rows, the agree bench, the controller's flow, two planted faults and the datasheet) is listed in `signoff/pending`, which `make test` prints.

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
| scripts/ | the generator of `spice/cdac_array.sp`, whose output is committed, and `array_coupling.py`, which reads the extracted array's coupling to X and sizes the trim |
| layout/ | `cdac_array.py`, which draws the capacitor array with klayout.db into `build/cdac_array.gds` (`--png` also writes `doc/cdac_array.png`) |
| tests/ | pytest, and faults/ with the planted test bugs |
| signoff/ | `shemta.toml`, `cdac_array.toml` (the drawn array), the locked limits and `pending` |
| doc/ | `design_review.rst`, `failures.md`, `cdac_array.png` (the array layout) |
| runs/ | records of runs made outside CI, each with its command |
