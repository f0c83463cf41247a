# Shemta

Shemta is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 that measures its own static linearity. It samples on the bottom plates of a split capacitor array (5 + 5 bits with a bridge) and resolves one bit per clock with a StrongArm comparator. In test mode the same array becomes the input branch of a first-order incremental converter, built from a folded-cascode OTA, a second StrongArm and a feedback multiplexer. The controller measures the width of each of the ten major-carrier transitions (MCT) twice, direct and inverted, and reports the count pairs. With bg high it takes the same readings in the background, one reading in a burst after every 256 conversions. Firmware rebuilds DNL and INL from them with the code in `shemta/linearity.py`.

```
 vinp, vinn ──► bit_switch ──► cdac_array ──X──► comparator ──cmp──────────┐
 vrefp, vrefn ─►  (sample,      (5+5 bits,  │                               │
                  ref legs)     bridge,     │ S_int (top_switch)            ▼
                                shunt)      └──► integrator ◄─► ota ──► comparator ──cmp2──► controller
 vcm_gen ──► vcm (tops, mux)                     ▲ CsR                                    (SystemVerilog,
 clk ──► phase_gen ◄── controller lines          └── fb_mux ◄── up, fb_on                  d_cosim)
```

## Results

Every row of the specification, with its worst figure over the three sign-off corners (tt, ss_cold and ff_hot) and the mismatch samples where a row has them. The table is written by `scripts/datasheet_table.py` from the values of the run it names, and the datasheet (`doc/datasheet.md`) gives every corner, the pins, the timing and the firmware's rebuild of DNL and INL. The conversion rows (adc_dc_typical, adc_dc and burst_conversions) use nominal devices, and the SAR comparator's random offset from device mismatch (about 1.4 LSB, design review S9) is not in them.

<!-- performance table: begin -->
| Row | Worst | Corner | Limit | Source | Run |
|---|---|---|---|---|---|
| agreement | 0 counts | tt | at most 2 counts | schematic and extracted array, against the model | CI run of e462d9f |
| agreement_corners | 2 counts | ss_cold | at most 8 counts | schematic and extracted array, against the model | CI run of e462d9f |
| adc_dc_typical | 0.54 LSB | tt | at most 2 LSB | schematic, extracted array | CI run of e462d9f |
| adc_dc | 0.66 LSB | ff_hot | at most 2 LSB | schematic, extracted array | CI run of e462d9f |
| power | 7.265 uW | tt | at most 50 uW | schematic, extracted array | CI run of e462d9f |
| cdac_dnl | 0.0789 LSB | ss_cold | at most 0.75 LSB | schematic, extracted array | CI run of e462d9f |
| cdac_inl | 0.09029 LSB | ff_hot | at most 1.5 LSB | schematic, extracted array | CI run of e462d9f |
| cdac_dnl_mismatch | 0.3249 LSB | tt | at most 0.75 LSB | schematic, extracted array | CI run of e462d9f |
| cdac_inl_mismatch | 0.2463 LSB | tt | at most 1.5 LSB | schematic, extracted array | CI run of e462d9f |
| ota_gain | 69.06 dB | ss_cold | at least 60 dB | schematic, extracted array | CI run of e462d9f |
| ota_pm | 67.36 deg | ss_cold | at least 60 deg | schematic, extracted array | CI run of e462d9f |
| ota_cm_pm | 92.92 deg | tt | at least 45 deg | schematic, extracted array | CI run of e462d9f |
| ota_boost_pm | 61.39 deg | ss_cold | at least 45 deg | schematic, extracted array | CI run of e462d9f |
| ota_wake | 12.81 mV | ff_hot | at most 20 mV | schematic, extracted array | CI run of e462d9f |
| ota_offset | 1.242 mV | ff_hot | at most 3.9 mV | schematic | CI run of e462d9f |
| selftest | 0.01773 LSB | tt | at most 0.25 LSB | model, from schematic benches and the extracted array | CI run of e462d9f |
| sndr | 59.27 dB | ff_hot | at least 59 dB (stretch) | model, from schematic benches and the extracted array | CI run of e462d9f |
| logic_failures | 0 | tt | at most 0 | RTL in Icarus | CI run of e462d9f |
| logic_checks | 1.553e+06 | tt | at least 1024 | RTL in Icarus | CI run of e462d9f |
| logic_reset | 0 | tt | at most 0 | RTL in Icarus | CI run of e462d9f |
| flow_routing | 0 | tt | at most 0 | routed controller | CI run of e462d9f |
| flow_antenna | 0 | tt | at most 0 | routed controller | CI run of e462d9f |
| flow_slow_setup | 16.92 ns | tt | at least 0 ns | routed controller | CI run of e462d9f |
| flow_slow_hold | 0.2984 ns | tt | at least 0 ns | routed controller | CI run of e462d9f |
| flow_fast_setup | 17.84 ns | tt | at least 0 ns | routed controller | CI run of e462d9f |
| flow_fast_hold | 0.0931 ns | tt | at least 0 ns | routed controller | CI run of e462d9f |
| controller_power | 39.62 uW | tt | none (stretch) | routed controller | CI run of e462d9f |
| burst_conversions | 0.54 LSB | ff_hot | at most 2 LSB | schematic, extracted array | CI run of e462d9f |
| top_residue | 0.009293 LSB | ff_hot | at most 0.03 LSB | schematic, extracted array | CI run of e462d9f |
<!-- performance table: end -->

## Quick start

You need the machine's tools: ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module under `$PYTHON_EXE` (for the array layout), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (for the controller's flow), and `signoff`, the project's sign-off command, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Python 3.11 with numpy, scipy, matplotlib and pytest comes from `requirements.txt`.

| Command | What it does |
|---|---|
| `make run` | builds the controller and converts eight DC inputs on transistors at tt, then prints the codes |
| `make test` | runs pytest, the controller testbench and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make agree` | reads the MSB transition direct and inverted on transistors at tt, as two ngspice processes, and compares the pair with the model |
| `make agree-transitions` | reads transitions 8 and 4 direct and inverted on transistors at ss_cold, four ngspice processes of about 35 CPU minutes each |
| `make idle` | runs the whole converter through the controller's idle entry at ss_cold and ff_hot and prints the extremes of X and A |
| `make flow` | takes the controller through the stock OpenROAD flow and prints its violations, slacks and power |
| `make plots` | draws the datasheet's curves from the last `signoff run` |

`bash .ci/run` installs what the tests need on a fresh machine and then calls `make test`.

## Verification

`signoff run signoff/shemta.toml` runs every row of the specification at tt, ss_cold and ff_hot, with ten mismatch samples where a row asks for them, and the planted faults of `tests/faults/`. The capacitor array is drawn by `layout/cdac_array.py`, and every bench of the converter simulates its extracted netlist (capacitance only). All other blocks are schematics. `signoff run signoff/cdac_array.toml` checks the drawn array alone (DRC, LVS, extraction and its DNL).

| Bench | What it simulates |
|---|---|
| adc_dc | the whole converter with the controller in d_cosim, eight DC conversions over full scale, and the supply power |
| cdac | the array with its bit and top-plate switches, each bit stepped alone, and the DNL and INL of the weights |
| mct_steps | the same array with each transition's pattern pair applied after a reset, in both directions, so that X stays near vcm as it does when a transition is read (run inside model and agree) |
| ota_loop, ota_wake, ota_offset | the integrator loop (Tian's method, with the CM and booster loops broken inside the OTA), the wake-up and a saturated reading, and the offset |
| residue | what phi1 leaves on X in test mode |
| model | the block benches at the run's corner, then the Python model: 100 self-test instances and the SNDR of a full-scale sine |
| agree | the MSB reading on transistors, direct and inverted as two ngspice processes, against the model at the same corner |
| burst | the whole converter in the last clocks of a calibration burst, then four DC conversions while the test circuitry and the stiff vcm leg turn off |
| vcm_gen | the common-mode reference with its stiff leg switched on and off, and the vrefp current in each state |
| logic | the controller's self-checking testbench in Icarus |
| flow | the controller through ORFS, timed at the slow and fast Liberty corners, and its power from the activity of a gate-level simulation of the routed netlist in conversion and with bg high |

The model (`shemta/model.py`) takes its transition widths from the pattern steps of mct_steps, divided by the LSB of the cdac bench's single-bit steps, and rebuilds the weights from them (runs/mct_steps.md shows that the rebuilt weights predict 32 other code steps within 0.0005 LSB at ff_hot). It converts with these weights, the comparator's noise referred to the input through the attenuation of X, and kT/C of sampling. Its self-test reading is a leaky integrator with the CsR feedback of the kit's capacitance law, the OTA's gain and offset, and the second comparator's offset and noise. Every parameter comes from a block bench at the corner of the run or from the netlist that signoff hands over, and `shemta/corner.py` prints each one with its source. The comparator noise is an estimate from .noise. The capacitances follow the kit's MIM law, with the area term read from the corner section of cornerCAP.lib that the run loads. The self-test instances draw every unit of both sides from the kit's MIM mismatch law (0.14 % for a unit) around the rebuilt weights, and carry the integrator offset at the ota_offset limit of 3.9 mV.

The agree bench needs a controller that starts the reading it simulates, so `benches/agree_controller.sv` wraps the product's controller and deposits that state once, in the middle of a clock. It is compiled into `build/agree_direct.vvp` and `build/agree_inverted.vvp` (and, with a Transition parameter, into the readings of `make agree-transitions`) and never into the product. `benches/idle_controller.sv` and `benches/burst_controller.sv` do the same for the idle and burst benches. The three wrappers take their port list from `benches/controller_ports.svh`.

## Other figures

Figures that no row holds, each from `signoff sim signoff/shemta.toml BENCH --corner CORNER` on the schematic:

| Figure | tt | ss_cold | ff_hot | Budget | Bench |
|---|---|---|---|---|---|
| SAR comparator decision time at 1 mV | 5.9 ns | 16.2 ns | 3.4 ns | 20 ns | comparator |
| comparator input noise, an estimate from .noise | 0.29 mV rms | 0.18 mV rms | 0.40 mV rms | 0.4 mV | comparator_noise |
| comparator energy a decision | 246 fJ | 202 fJ | 306 fJ | | comparator |
| smallest ordering margin of the phase generator alone | 1.73 ns | 1.82 ns | 1.68 ns | 0.5 ns | phase_gen |
| S_int closing after the array lines in phi2 | 11.9 ns | 12.7 ns | 11.8 ns | | phase_gen |
| top plates after a test, lowest and highest | | 0.424 to 0.676 V | 0.478 to 0.570 V | vssa to vdda | idle (`make idle`) |
| vcm within 0.5 mV after the references rise, weak leg only | 16.3 us | 24.4 us | 10.4 us | | startup |
| vrefp current of vcm_gen, stiff leg off and on | 1.96 and 22.6 uA | 1.35 and 15.6 uA | 3.04 and 34.4 uA | about 2 and 21 uA at tt | vcm_gen |
| vcm step between the legs | 0.067 mV | 0.021 mV | 0.044 mV | 1 mV | vcm_gen |
| stiff leg settled to 0.1 mV after ota_en rises | 127 ns | 230 ns | 1 ns | 2 us (the wake) | vcm_gen |
| lowest and highest vcm in the conversions after a burst | 0.426 to 0.525 V | 0.406 to 0.520 V | 0.442 to 0.517 V | | burst |

The drawn array measures 193.3 um by 173.3 um with 170 dummy units and passes DRC and LVS in `signoff run signoff/cdac_array.toml`. Its worst coupling from a switched net to X beyond the units' own fringe is 0.111 fF against the 0.25 fF rule (`scripts/array_coupling.py` on `signoff extract`). The crossings of the corners are in runs/crossings.md, and at three of them ota_wake misses its 20 mV (listed in `signoff/pending`).

CPU time of one run, one ngspice thread: each agree reading 2900 to 3400 s (the CI run of efa971e, runs/agree.md), adc_dc about 30 minutes a corner, the burst bench about 20 minutes a corner on a loaded machine, the model bench about 6 minutes (mct_steps 94 s and the cdac bench 41 to 65 s in it), residue about 4 minutes, ota_loop 85 s, the controller's flow with its two gate-level simulations about 12 minutes on two cores under the sign-off's load. `.ci/run` in a clean clone of commit e462d9f, with shared/ beside it and an empty HOME, took 1:09:51 of wall time on 8 cores and 506 CPU minutes (30389 s of user and system time, `/usr/bin/time -v`), with SIGNOFF PASS on both configurations. That is far over the aim of about 200 CPU minutes, and on a 2-core machine it would exceed CI's 120 minutes. Looser settings of the readings were tried again on the circuit with c2 low in reset, and each stopped in one reading with "timestep too small" (runs/sim_time.md), so the readings keep their setting.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, `adc.sp` (top level) and `controller.sp` (co-simulation wrapper) |
| rtl/ | `controller.sv` and its self-checking testbench |
| benches/ | ngspice decks, and the controller wrappers of the agree, idle and burst benches |
| shemta/ | Python product code: `linearity.py` (the firmware's rebuild), `model.py`, the command benches (model, agree, agree_transitions, idle, burst) with `corner.py`, and the cdac post script, which also reads the pattern steps |
| flow/ | the ORFS configuration, constraints, `run.sh` of the controller's flow, and `power_tb.sv`, the testbench that gives the routed netlist its activity |
| scripts/ | the generator of `spice/cdac_array.sp` (its output is committed), `array_coupling.py` (coupling to X on the extracted array), `plots.py` and `datasheet_table.py` |
| layout/ | `cdac_array.py`, which draws the capacitor array with klayout.db into `build/cdac_array.gds` (`--png` also writes `doc/cdac_array.png`) |
| tests/ | pytest, cases/ with the inputs written for it, and faults/ with the planted test bugs |
| signoff/ | `shemta.toml`, `cdac_array.toml` (the drawn array), the locked limits and `pending` |
| doc/ | `datasheet.md`, `design_review.rst`, `failures.md` and the datasheet's plots |
| runs/ | records of runs made outside CI, each with its command |
