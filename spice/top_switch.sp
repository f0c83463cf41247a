* Top-plate switches

.subckt top_switch x a vcm sum s_cm s_int hold vdda vssa

* local complements
xmcp s_cmb s_cm vdda vdda sg13_lv_pmos w=3u l=0.13u
xmcn s_cmb s_cm vssa vssa sg13_lv_nmos w=1u l=0.13u
xmip s_intb s_int vdda vdda sg13_lv_pmos w=3u l=0.13u
xmin s_intb s_int vssa vssa sg13_lv_nmos w=1u l=0.13u

* X reset to vcm
* Minimum length, because a long NMOS has a lower Vth and leaks more with its gate at 0 V.
* Near vcm at ss_cold the NMOS carries nearly all the current. 24 um settles X within the
* half clock after the mid-phi1 pattern change there.
xmxn x s_cm vcm vssa sg13_lv_nmos w=24u l=0.13u
xmxp x s_cmb vcm vdda sg13_lv_pmos w=12u l=0.13u

* A reset to vcm
* 36 um brings A back from its 0.5 V pattern step within the half clock at ss_cold. Its
* leakage reaches X divided by about 32, and its 41 fF on A is part of the array's trim.
xman a s_cm vcm vssa sg13_lv_nmos w=36u l=0.13u
xmap a s_cmb vcm vdda sg13_lv_pmos w=12u l=0.13u

* X capacitor, in conversion only
* About 6 Cu narrows the swing of X, so that a full-scale input leaves it 90 mV above
* vssa. The off NMOS switches leak about 7 times less there than at 20 mV at ff_hot.
* In test mode hold is low and the switch leaves the bottom plate floating, so the capacitor
* neither loads the integrator nor scales the amplifier's offset into the readings.
xcx x x_cap_bottom cap_cmim w=17.6u l=17.6u
* 2 um puts well under 1 kOhm in series with 0.47 pF
xmxc x_cap_bottom hold vssa vssa sg13_lv_nmos w=2u l=0.13u

* integrating switch, X to the summing node
* 20 um for 1 kOhm at 0.5 V at ss_cold
xmsn x s_int sum vssa sg13_lv_nmos w=20u l=0.13u
xmsp x s_intb sum vdda sg13_lv_pmos w=20u l=0.13u

* summing node hold
* The OTA is off in conversion, so the summing node would float and S_int could leak
* from any level into X. Holding it at vcm leaves S_int no more leakage than the X reset.
xmhn sum hold vcm vssa sg13_lv_nmos w=1u l=0.13u
xmhp sum holdb vcm vdda sg13_lv_pmos w=1u l=0.13u
xmkp holdb hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmkn holdb hold vssa vssa sg13_lv_nmos w=0.3u l=0.13u

.ends top_switch
