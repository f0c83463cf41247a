* Bottom-plate switch group

.subckt bit_switch bot vin vrefp vrefn s_in dac vdda vssa units=16

* Widths follow the group size, with a floor at the smallest legal finger.
.param scale={units/16}

* sampling gate
* the NMOS carries mid-scale at ss_cold, so it is long (Vth about 0.33 V at 0.5 um)
xmsn bot s_in vin vssa sg13_lv_nmos w={max(4e-6*scale, 0.3e-6)} l=0.5u
* the PMOS carries the top of the range, where the NMOS is off
xmsp bot s_inb vin vdda sg13_lv_pmos w={max(2e-6*scale, 0.3e-6)} l=0.13u

* reference legs
* 4 um PMOS keeps the 16-unit leg under 2 kOhm at vrefp with 1.08 V gate drive
xmrp bot gate_p vrefp vdda sg13_lv_pmos w={max(4e-6*scale, 0.3e-6)} l=0.13u
* the NMOS leg at 0 V has the full supply as gate drive
xmrn bot gate_n vrefn vssa sg13_lv_nmos w={max(1.5e-6*scale, 0.3e-6)} l=0.13u

* local complement of s_in
xmip s_inb s_in vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmin s_inb s_in vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* vrefp gate, NAND(dac, s_inb)
* its parallel PMOS turns the leg off fast when dac falls, so the legs break before make
xmap gate_p dac vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmbp gate_p s_inb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xman gate_p dac nand_mid vssa sg13_lv_nmos w=0.6u l=0.13u
xmbn nand_mid s_inb vssa vssa sg13_lv_nmos w=0.6u l=0.13u

* vrefn gate, NOR(dac, s_in)
* its series PMOS turns the leg on slowly, the other half of break before make
xmcp nor_mid dac vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xmdp gate_n s_in nor_mid vdda sg13_lv_pmos w=1.2u l=0.13u
xmcn gate_n dac vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmdn gate_n s_in vssa vssa sg13_lv_nmos w=0.3u l=0.13u

.ends bit_switch
