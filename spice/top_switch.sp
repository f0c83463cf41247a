* Top-plate switches

.subckt top_switch x a vcm sum s_cm s_int hold vdda vssa

* local complements
xmcp s_cmb s_cm vdda vdda sg13_lv_pmos w=3u l=0.13u
xmcn s_cmb s_cm vssa vssa sg13_lv_nmos w=1u l=0.13u
xmip s_intb s_int vdda vdda sg13_lv_pmos w=3u l=0.13u
xmin s_intb s_int vssa vssa sg13_lv_nmos w=1u l=0.13u

* X reset to vcm
* Minimum length, because X swings to within 30 mV of ground in the first trials and a
* long, low-Vth NMOS leaks 64 nA there at ff_hot. 12 um still gives 1.7 kOhm at ss_cold.
xmxn x s_cm vcm vssa sg13_lv_nmos w=12u l=0.13u
xmxp x s_cmb vcm vdda sg13_lv_pmos w=12u l=0.13u

* A reset to vcm
xman a s_cm vcm vssa sg13_lv_nmos w=12u l=0.13u
xmap a s_cmb vcm vdda sg13_lv_pmos w=12u l=0.13u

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
