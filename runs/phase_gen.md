# Phase generator written by hand

spice/phase_gen.sp was written by a script, with 176 devices named xm1 to xm176. It is now a hand-written file with its gates (pg_inv, pg_nand2, pg_nand3, pg_nor2, pg_delay2) as subcircuits, and the same devices, sizes and connections. benches/phase_gen.sp drives it alone from bench sources in the controller's timing, with each output loaded by the capacitance of its next stage (estimated from a scratch run at tt on the real next stages), and prints the ordering margins at 50 % of vdd.

| Figure | Generated netlist | Hand-written netlist |
|---|---|---|
| s_in_after_s_cm_ns | 1.7898 | 1.7898 |
| reset_after_int_ns | 2.2020 | 2.2020 |
| int_after_dac_ns | 2.8279 | 2.8279 |
| cmfb_gap_ns | 2.6688 | 2.6688 |
| c2_after_int_ns | 2.5190 | 2.5190 |

Both at tt on the schematic. The hand-written netlist ran as `signoff sim build/pg/pg.toml phase_gen --corner tt`, and the generated one from a scratch configuration whose phase_gen cell pointed at a copy of the earlier file (`git show HEAD:spice/phase_gen.sp`). Both netlists flatten to 176 devices with the same kinds, sizes and connections, compared by a scratch script that flattens the hierarchy. Other corners are in runs/crossings.md.
