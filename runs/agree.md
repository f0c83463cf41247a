# Model and MSB reading at the three corners

The first two sections come from `signoff run signoff/shemta.toml` in a clean clone of commit 0fbb122 (`git clone` of the repository, then `make all` and the run), before the model took its widths from the pattern steps and before the repair of the phase generator. The transistor readings are the schematic with nominal devices and the extracted array. The CPU times were read from the ngspice processes every 20 s while they ran, eight or more processes sharing 8 cores.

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


## After the repair

The MSB readings ran on the repaired phase generator (S_int about 13 ns after the array lines, c2 low in reset) at the committed agree settings, `signoff sim signoff/shemta.toml agree --corner tt,ss_cold,ff_hot --samples 0 -j 3` on the phase generator of commit 140e1d1, and transition 8 at ss_cold through a scratch configuration that runs `python3 -m shemta.agree_transitions 8` (the make target reads 8 and 4). The model's pair comes from the pattern widths of the mct_steps bench at the same corner. Up to sixteen ngspice processes shared the 8 cores, so the CPU times are high.

| Corner | Transition | Transistors N_d, N_i | Before the repair | Pattern width (LSB) | Model N_d, N_i | Model, continuous | count_diff | margin_ns | CPU s a reading |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 80, 48 | 80, 48 | 0.9963 | 80, 48 | 79.87, 48.13 | 0 | 2.22 | about 3100 |
| ss_cold | 9 | 78, 50 | 82, 47 | 0.9426 | 79, 49 | 79.02, 48.98 | 2 | 2.69 | about 2300 |
| ss_cold | 8 | 78, 50 | 76, 52 | 0.9489 | 79, 49 | 79.12, 48.88 | 2 | | 2435, 2490 |
| ss_cold | 4 | not run | 79, 49 | 0.9945 | 80, 48 | 79.84, 48.16 | | | |
| ff_hot | 9 | 82, 46 (the CI run of efa971e) | 82, 46 | 1.1029 (direct), 1.1027 (inverted) | 81, 47 | 81.56, 46.45 | 2 | 1.99 | about 3400 |

At ss_cold the MSB and transition 8 now read the same 28 counts, where they read 35 and 24 before, so the error that each pattern's transient added is gone. What is left is common to both: 28 counts is 0.879 LSB against pattern pairs of 0.943 and 0.949 LSB, a factor of about 0.93 (the reading-cycle benches above gave 0.97 on their first cycles). The model does not carry that factor yet, and it costs 2 counts at ss_cold, inside the aim of 2. A factor below one widens the reading's full scale, so at the 3.9 mV offset limit the MSB direct count reaches the rail only for widths above about 2 LSB.

## The ss_cold reading (transitions 9, 8 and 4)

At ss_cold the transistors read the MSB about 0.16 LSB wider than its pattern pair, transition 8 about 0.19 LSB narrower and transition 4 about 0.05 LSB narrower, so the error was added to each width with a sign and size of its own, not a gain of the reading. S_int closed about 2.5 ns after the bit lines moved in phi2. The bottom plates of one pattern do not move together (at ss_cold the NMOS legs move faster than the PMOS legs, and the A side first), so the differential charge reached the summing node as a pulse and a return: for the MSB it stood at five times its final value 5 ns after S_int closed and settled 15 to 20 ns later. The integrator loop settles with about 6.2 ns at ss_cold, so it counted the late part of that transient only in part, and the X reset threw the rest away in phi1. A loss that depends on the pattern's own transient does not cancel between array and feedback charge. S_int now closes about 13 ns after the lines (a separate late copy of ckb through six inverters of L = 2 um in spice/phase_gen.sp), so the bottom plates settle while X floats and only the net charge of the pattern reaches the integrator.

Every deck below ran from the project root on the schematic blocks with the extracted array, with
`set num_threads=1`. The scratch decks under build/g2/runs/ include the ss_cold, tt and ff_hot
headers and the cells that signoff wrote for `make agree-transitions` (build/g2/env/), and ran as
`SPICE_USERINIT_DIR=build/g2/env ngspice -b NAME.sp` (signoff's own init: the OSDI models and
`set num_threads=1`). CPU seconds are ngspice's own analysis time, except for the agree readings,
whose CPU time the command took from the kernel (`os.wait4`). Up to eight other ngspice processes
shared the 8 cores throughout.

The scripts and scratch decks named below (mkdeck.py, mkpairs.py, kernel.py, ota.py and the run folders) were under build/g2/, which is not committed.

### Agree readings of transitions 8 and 4 at ss_cold

Command: `make agree-transitions` (17:58 to about 18:50). It compiles
build/agree_transition{8,4}_{direct,inverted}.vvp from benches/agree_controller.sv with
`-P agree_controller.Transition=N`, adds a command bench to a copy of signoff/shemta.toml in
build/agree_transitions/, and runs `signoff sim build/agree_transitions/shemta.toml
agree_transitions --corner ss_cold --samples 0`. The four decks are benches/agree.sp at its
committed settings (gear, reltol 1e-3, xtrtol 7), with the mct lines saved and read at the first
valid strobe.

| Transition | N_d | N_i | mct at the strobe | tvalid (us) | CPU s direct, inverted |
|---|---|---|---|---|---|
| 9 (runs/agree.md, sign-off run) | 82 | 47 | | | 1961, 1924 |
| 8 | 76 | 52 | 8, 8 | 18.470, 18.407 | 2065, 2068 |
| 4 | 79 | 49 | 4, 4 | 18.469, 18.407 | 2041, 2044 |

The wrapper was checked first in Icarus alone (build/g2/icarus/tb.sv, `iverilog -g2012 -DINV=I
-DTR=T -s tb tb.sv benches/agree_controller.sv rtl/controller.sv` and `vvp -n`, I = 0 and 1,
T = 9, 8 and 4). Every variant published mct = T at 18.469 us (direct) or 18.406 us (inverted),
with pattern A = one-hot T in phi1 and pattern B = one-hot T minus one in phi2 (complemented
when inverted), as the deck expects.

The deck's margin_ns follows the MSB line dp9, which stays still in these transitions, so it
means nothing here and the command no longer prints it.

### Pattern pairs at ss_cold

Deck: build/g2/runs/pairs_ss.sp, written by `python3 build/g2/mkpairs.py ss_cold pairs_ss 9 8 4`
from benches/cdac.sp (ideal line drivers, ideal Vcm, reltol 1e-6). It steps the ten bits and the
termination alone, then for each transition applies the pair from a fresh reset three ways
(one-hot minus one to one-hot, its reverse, and the complemented pair of the inverted reading),
and reads X 10, 20, 28, 40 and 70 ns after the step. Normalised as the cdac weights are (1024
over the eleven single steps). 745 s.

| Transition | Pair at 70 ns (LSB) | Reverse | Complemented | From the single-bit weights |
|---|---|---|---|---|
| 9 | 0.9426 | 0.9426 | 0.9426 | 0.9209 |
| 8 | 0.9489 | 0.9489 | 0.9489 | 0.9452 |
| 4 | 0.9945 | 0.9945 | 0.9945 | 0.9943 |

Every pair is settled within 0.0004 LSB by 20 ns.

### Reading cycles under the phase generator

The decks are written by `python3 build/g2/mkdeck.py NAME [options] A:B:UP:FB ...`, one word a
cycle (pattern A in phi1, pattern B from the middle of phi2, the feedback sign and fb_on). They
hold the phase generator, the 22 bit switches, the extracted array, both top switches and the SAR
comparator of spice/adc.sp, with vcm_gen, and drive the controller lines as PWL sources (rising-edge
lines 1 ns after the clock edge, falling-edge lines 1 ns after the falling edge). `--vg ideal`
replaces the integrator with an ideal virtual ground at Vcm and meters the charge into each summing
node (a CCCS into 1 pF). `--vg ota` puts in the OTA, integrator, feedback multiplexer and second
comparator of spice/adc.sp with a 10 uA bias, 24 clocks of reset from the agree deck's initial
conditions, then ten cycles with the feedback sign alternating (gear, reltol 1e-3, xtrtol 7, 0.1 ns
step limit). `build/g2/ota.py RAW 1010101010` takes the differential output 3 ns before each
phi2, and from each pair of opposite signs the array part (mean of the two steps) and the
feedback part (half their difference). The array part is given in LSB as 4.0205 (4.0185 at tt)
times array over feedback, as in the earlier cut of the agree deck (the first 11 cycles of the reading), and includes the offset. The
first pair has the output near zero, as in a reading; later pairs drift with the output level.

| Deck | Corner | Transition | Variant | Array, first pair (LSB) | Later pairs | Feedback (V) | CPU s |
|---|---|---|---|---|---|---|---|
| ota_ss | ss_cold | 9 | as committed | 1.0647 | 1.068 to 1.052 | 0.1239 | 824 |
| ota8_ss | ss_cold | 8 | as committed | 0.8059 | 0.795 to 0.731 | 0.1235 | 755 |
| ota4_ss | ss_cold | 4 | as committed | 0.9721 | 0.970 to 0.931 | 0.1235 | 768 |
| ota_tt | tt | 9 | as committed | 1.0285 | 1.020 to 0.986 | 0.1229 | 760 |
| ota_ss_ideal | ss_cold | 9 | bit switches driven by ideal lines instead of the phase generator's | 1.0633 | 1.067 to 1.051 | 0.1239 | 845 |
| ota_ss_nofb | ss_cold | 9 | fb_on low, array only (scaled by ota_ss's feedback) | 1.0511 | 1.058 to 1.050 | | 756 |
| ota_ss_iota | ss_cold | 9 | OTA replaced by a linear transconductor (0.1 S, 1 MOhm, 50 fF) with ideal output common mode | 0.9541 | 0.952 to 0.950 | 0.1257 | 795 |
| ota_ss_slow | ss_cold | 9 | clock period 125 ns | 0.9573 | 0.950 to 0.915 | 0.1252 | 938 |

With the ideal virtual ground (vg_ss, ss_cold, 805 s; vg8_ss, 358 s) the charge of each phi2 at
S_int opening is -2.555 fC for the direct MSB cycle, +2.438 fC for the inverted one and 1397.9 fC
for bit 9 alone (w9 = 511.96 LSB from pairs_ss, so 2.7305 fC a LSB): 0.936 and 0.893 LSB, a
width of 0.914 LSB with 0.021 LSB of offset. Transition 8 direct gives -2.68 to -2.83 fC. The
differential charge does not arrive as a step. At 5 ns after S_int closes it stands at -14.6 fC for
the MSB (five times its final value, in the direction of the width) and at +2 to +4.8 fC for
transition 8 (against the width), and it reaches its final value only 15 to 20 ns later. The bottom
plates themselves are within 0.1 mV of their rails 10 ns before S_int opens in both benches.

`python3 build/g2/kernel.py RAW 2.7305 K` weights that charge with a single-pole loop
(1 - exp(-(T - s)/tau)), charge arriving before S_int closes entering as a step at the closing,
and gives the reading's error against the settled charge. With tau = 6.2 ns (the feedback's
settling at ss_cold, 0.1239 V in 62.5 ns clocks against 0.1252 V in 125 ns clocks, so 1.0 % left
after the 28.5 ns of S_int) and the committed timing (S_int 2.5 ns after the array lines):

| Transition | Error, direct | Error, inverted | Agree reading against the pattern pair |
|---|---|---|---|
| 9 | 0.122 LSB wider | 0.123 LSB wider | 1.10 to 1.11 against 0.9426, 0.16 wider |
| 8 | 0.124 to 0.130 LSB narrower | | 0.75 to 0.77 against 0.9489, 0.19 narrower |

With S_int closing 14 ns after the array lines the same estimate leaves 0.023 LSB (MSB) and 0.003
LSB (transition 8).

### Repair: S_int closes later in phi2

build/g2/variant/phase_gen.sp (ten more pg_delay2 stages from ckb_dly to a separate late copy of
ckb for S_int) and build/g2/variant_b/phase_gen.sp (six inverters of L = 2 um instead, the one
proposed, build/g2/variant_b/phase_gen.diff). The phase_gen bench ran through scratch
configurations that point the phase_gen cell at the variant (build/g2/pg.toml, build/g2/pgb.toml):
`signoff sim build/g2/pg.toml phase_gen --corner tt,ss_cold,ff_hot --samples 0 --out build/g2/pgbench`.
Variant A's ss_cold run failed its operating point (gmin and source stepping), so its deck was run
again from build/g2/pg_ss_uic/ with uic added to the tran line.

Three chain forms were tried, each from ckb_dly to a separate late copy of ckb that only S_int
uses. Delay from the array lines to S_int closing (int_after_dac_ns of the phase_gen bench; the
committed block gives about 2.5 ns):

| Variant | Chain | tt | ss_cold | ff_hot | DC operating point at ss_cold |
|---|---|---|---|---|---|
| A (build/g2/variant) | ten pg_delay2 | 12.775 | 13.829 (uic) | 12.367 | phase_gen bench fails, residue bench fails |
| B (build/g2/variant_b) | six pg_inv, L = 2 um | 12.554 | 13.233 | 12.445 | phase_gen bench passes, residue bench fails |
| C3 (build/g2/variant_c3, proposed) | four pg_inv, L = 3 um | 15.301 | 15.857 | 15.398 | both pass |

Two more forms failed the residue bench's operating point at ss_cold (C1, eight pg_inv of L =
1.5 um; C2, six pg_inv of size 2 and L = 2 um). The committed block passes it only through dynamic
gmin stepping, and a standalone `op` of the same committed deck (build/g2/optest/) fails, so the
operating point of that deck at ss_cold is marginal with any phase generator.

Other phase_gen figures, variant C3 (tt, ss_cold, ff_hot): s_in_after_s_cm_ns 1.7297, 1.8228,
1.6804; reset_after_int_ns 2.267, 2.718, 2.0538; cmfb_gap_ns 3.2785, 3.592, 3.1675;
c2_after_int_ns 3.022, 3.306, 2.977. The smallest ordering margin is unchanged (s_in after s_cm).
Variant B gave the same first two figures and cmfb_gap_ns 3.1536, 3.4354, 3.0441, c2_after_int_ns
2.892, 3.145, 2.851.

Residue (`signoff sim build/g2/pgX.toml residue --corner C --samples 0 --out build/g2/residue_X_C`),
residue_lsb (datasheet, committed block: 0.00864, 0.008207, 0.009393 at tt, ss_cold, ff_hot):

| Variant | tt | ss_cold | ff_hot |
|---|---|---|---|
| committed (build/g2/residue_base) | | 0.0082067 | |
| B | 0.0085907 | operating point failed | 0.009275 |
| A | | operating point failed | |
| C3 | 0.0085973 | 0.0082019 | 0.0092698 |

phi1 is unchanged by any variant, so the residue stays.

Reading cycles with the variants (same decks as above with the variant's cells):

| Deck | Corner | Transition | Variant | Array, first pair (LSB) | Later pairs | Feedback (V) | CPU s |
|---|---|---|---|---|---|---|---|
| pg_ota_ss | ss_cold | 9 | A | 0.9223 | 0.916 to 0.870 | 0.1180 | 1124 |
| pg_ota8_ss | ss_cold | 8 | A | 0.9229 | 0.920 to 0.876 | 0.1180 | 1142 |
| pg_ota4_ss | ss_cold | 4 | A | 0.9629 | 0.962 to 0.922 | 0.1181 | 1077 |
| pg_ota_tt | tt | 9 | A | 1.0114 | 1.003 to 0.971 | 0.1183 | 1094 |
| pg_ota_ff | ff_hot | 9 | A | 1.1066 | 1.093 to 1.057 | 0.1181 | 1123 |
| ota_ff | ff_hot | 9 | as committed | 1.1086 | 1.096 to 1.060 | 0.1227 | 955 |
| pgb_ota_ss | ss_cold | 9 | B | 0.9250 | 0.919 to 0.873 | 0.1186 | 839 |
| pgb_ota8_ss | ss_cold | 8 | B | 0.9258 | 0.923 to 0.880 | 0.1187 | 847 |
| pgb_ota_inv_ss | ss_cold | 9, inverted | B | -0.9066 | -0.895 to -0.842 | 0.1192 | 803 |

With variant B at ss_cold the MSB reads 0.916 LSB wide with +0.009 LSB of offset (direct and
inverted first pairs), 0.972 of its pattern pair. Transition 8 (direct only) reads 0.966 of its
pair after the same offset, and the committed block already read transition 4, whose own transient
is small, at 0.972 of its pair, so a common factor near 0.97 is there with or without the repair.
| pgc3_ota_ss | ss_cold | 9 | C3 | 0.9126 | 0.905 to 0.857 | 0.1158 | 803 |
| pgc3_ota8_ss | ss_cold | 8 | C3 | 0.9125 | 0.908 to 0.863 | 0.1158 | 815 |

With C3 the MSB and transition 8 read 0.9126 and 0.9125 (direct, with the offset), against pairs of
0.9426 and 0.9489. Their difference is within 0.006 LSB of the pairs' difference, against 0.26 LSB
with the committed block. The common factor is near 0.96 after an offset of about +0.009, and the
feedback step is 6.5 % below the committed one (0.1158 against 0.1239 V).

Commit 140e1d1 put variant B into spice/phase_gen.sp with KLU in the phase_gen and
residue decks. `signoff sim signoff/shemta.toml residue --corner ss_cold --samples 0 --out
build/g2/residue_head_ss` on that tree passed its operating point by dynamic gmin stepping and gave
residue_lsb 0.0081961.
