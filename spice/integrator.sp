* Integrator capacitors and switches

.subckt integrator sum_p sum_n out_p out_n fb_p fb_n vcm rst s_int s_cm vdda vssa

* feedback capacitors, 2 Cu a side
* The top plate (PLUS) is on the summing node, where its smaller parasitic belongs.
xcfp1 sum_p out_p cap_cmim w=7.2u l=7.2u
xcfp2 sum_p out_p cap_cmim w=7.2u l=7.2u
xcfn1 sum_n out_n cap_cmim w=7.2u l=7.2u
xcfn2 sum_n out_n cap_cmim w=7.2u l=7.2u

* reset switches
* L = 0.3 um conducts at 0.5 V at ss_cold (2 kOhm)
xrstp sum_p rst out_p vssa sg13_lv_nmos w=4u l=0.3u
xrstn sum_n rst out_n vssa sg13_lv_nmos w=4u l=0.3u

* reference capacitors, Cu/4 a side, bottom plate on the feedback line
xcrp top_p fb_p cap_cmim w=3.6u l=3.6u
xcrn top_n fb_n cap_cmim w=3.6u l=3.6u

* top-plate switches
* S_int side: 590 Ohm at 0.5 V at ss_cold, where the 0.13 um device is nearly off
xintp top_p s_int sum_p vssa sg13_lv_nmos w=12u l=0.3u ng=2
xintn top_n s_int sum_n vssa sg13_lv_nmos w=12u l=0.3u ng=2
xcmp top_p s_cm vcm vssa sg13_lv_nmos w=1u l=0.3u
xcmn top_n s_cm vcm vssa sg13_lv_nmos w=1u l=0.3u

* estimated wire loads
cw1 sum_p vssa 3f
cw2 sum_n vssa 3f
cw3 out_p vssa 3f
cw4 out_n vssa 3f
cw5 top_p vssa 1f
cw6 top_n vssa 1f

.ends integrator
