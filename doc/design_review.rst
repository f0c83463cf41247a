Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan. Each finding below was worked as a concrete failing case, and the plan carries its fix.
The later findings (S1 to S6) came from a second reading of the plan and from the first
transistor-level runs. The last column gives the state of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - The feedback added to the width. A +1 LSB MSB width with no offset ran away, or with
       the opposite wiring gave 48 and 80 so that every width read negative.
     - serious
     - A high decision (out_p above out_n) puts vrefp on the P-side CsR, and sum_p drives the
       OTA's inverting input.
     - test_plus_one_lsb_width_counts_80_and_48 (pytest), the controller testbench, mct_msb
     - Fixed in logic and top level, and in the controller testbench. The transistor
       reading (mct_msb) gives 80 and 48 at tt, where the cdac weights give a 0.987 LSB MSB
       width. Other corners are not run yet.
   * - R2
     - Node A left the rails. A +0.875 V input put A at -0.42 V, the reset NMOS conducted and
       charge was lost.
     - serious
     - A shunt of 30 units less the parasitic on each A, and a bridge of 2 units.
     - adc_dc prints a_min_v and a_max_v with an input at +0.9 of full scale
     - Fixed in the array. Extremes in the README.
   * - R3
     - dac and the phase lines changed on one edge. A pattern that moved back before S_int
       opened left 5 LSB on the summing node.
     - serious
     - The controller moves dac, up and fb_on on the falling edge. The phase generator opens
       S_int on the rising edge, and closes the resets only after S_int has been open for a
       delay.
     - mct_msb prints margin_ns
     - Fixed in the phase generator. margin_ns is 2.18 ns at tt (mct_msb). Other corners
       are not run yet.
   * - R4
     - Input and feedback charge entered at different times, so incomplete settling gave 1.5
       to 8 counts.
     - serious
     - The CsR top switch runs on s_int, with the array's S_int.
     - mct_msb count_diff against the cdac weights, ota_loop
     - Fixed in the integrator. At tt mct_msb gives count_diff 32 against 31.6 from the
       cdac weights. Other corners and the comparison with the model are not run yet.
   * - R5
     - Without a termination unit the step was 2 V/1023, so codes sat up to 1 LSB low.
     - moderate
     - One termination unit a side, which samples and then stays on vrefn (P) or vrefp (N).
     - adc_dc
     - Fixed.
   * - R6
     - The phase margin was measured only in phi2, where the feedback factor is small.
     - moderate
     - pm_deg is the worse of phi1 and phi2. pm_reset_deg is printed.
     - ota_loop
     - Fixed in the bench.
   * - R7
     - Minimum-length devices that pass 0.5 V are weak at ss_cold.
     - moderate
     - Long input pairs and sampling gates. For the top-plate switches see S4.
     - adc_dc and OTA rows at ss_cold in the sign-off run
     - Met at ss_cold on the schematic (adc_dc 0.46 LSB, OTA 68.9 dB and 67.2 degrees).
       The crossings are not run yet.
   * - R8
     - A clipped reading looked valid.
     - moderate
     - A clip flag beside each count pair, widened by S5.
     - controller testbench, ota_wake
     - Fixed.
   * - R9
     - The bridge's Metal5 plate on X coupled to a bit 9 bottom plate.
     - moderate
     - The bridge's Metal5 plate is on A.
     - cdac on the extracted array
     - Schematic only. The array layout is not drawn yet.
   * - S1
     - The CsR top plate was never reset. With a 1 LSB width it kept its charge while fb
       returned to vcm, a second high decision delivered nothing, and the count ran to about
       126 instead of 80.
     - serious
     - The integrator has s_cm switches that hold both CsR top plates at vcm in phi1, with fb
       at vcm, and open at the start of phi2 before fb moves.
     - mct_msb
     - Fixed. mct_msb at tt reads 80, not 126.
   * - S2
     - The extracted-array rows could pass on the schematic array. A 2.5 fF coupling from
       bit 9 to X gives 1 LSB at mid-scale and no row would see it.
     - serious
     - The cdac, adc_dc and model rows must load the extracted array, with the array's own
       configuration of kind analog.
     - not built
     - Open. The array layout and its configuration stand in signoff/pending.
   * - S3
     - The offset bench read low, because reset ties the OTA outputs to vcm through a few
       kOhm and unity feedback then shows only about 62 % of the offset.
     - moderate
     - ota_offset shorts Cf with the X reset open, so nothing ties the outputs resistively,
       and reports the input-referred offset.
     - ota_offset
     - Fixed in the bench.
   * - S4
     - Long top-plate switches leaked into X. In the first trials X falls to about 30 mV and
       a 10 um NMOS at L = 0.5 um leaks 1.4 nA at tt and 64 nA at ff_hot with its gate at 0 V.
     - serious
     - The X and A resets and S_int use minimum length, which still passes 0.5 V at ss_cold
       (2.1 kOhm for 10 um).
     - adc_dc with inputs near both ends of the range
     - Met at every corner on the schematic, worst 1.66 LSB at ff_hot for -0.93 V.
   * - S5
     - A reading driven past full scale can end at 127 or 1, because its first decision is
       taken on the freshly reset integrator, and the plan's clip rule missed it.
     - moderate
     - clip is set when a count is at most 1 or at least 127.
     - controller testbench
     - Fixed.
   * - S6
     - The feedback select followed phase, which changes on the rising edge with the top-plate
       switches, so fb could return to vcm at the edge where S_int opens.
     - moderate
     - The controller adds fb_on, which changes on the falling edge.
     - controller testbench, mct_msb margin_ns
     - Fixed.
   * - S7
     - A plain folded cascode of sg13_lv gave 65 dB at tt, short of the 70 dB target, and its
       phase margin in phi1 (feedback factor near 0.6) was 54 degrees at ss_cold.
     - moderate
     - Input cascodes, boosted output cascodes, 2 um folding sources, and a 2 x 75 fF shunt
       across the inputs that lowers the phi1 feedback factor to about 0.3.
     - ota_loop at every corner
     - Fixed. 68.9 to 70.9 dB and at least 67 degrees in the block runs.
   * - S8
     - The ota_wake figure cannot fail. In reset the outputs are tied to vcm through the reset
       switch, S_int and the X reset, and the bench is symmetric, so the differential error
       reads about 1e-5 mV whether or not the OTA woke.
     - moderate
     - The bench must judge the state after the reset opens, or put a known offset in.
     - ota_wake (prints wake_cm_mv beside the row's figure)
     - Open, listed in signoff/pending.
   * - S9
     - The SAR comparator's input capacitance (20 fF a gate) leaves room for only 1.5 um2 of
       PMOS pair, which gives 2.5 to 2.7 mV of random offset (1.4 LSB), not the 1 mV the plan
       assumed. Noise is largest at ff_hot, not ss_cold.
     - minor
     - None in this cut. The adc_dc rows use nominal devices, and the model will take the
       offset and noise from the comparator benches.
     - comparator, comparator_noise
     - Open for the model.
