* Feedback multiplexer

.subckt fb_mux fb_p fb_n vcm vrefp vrefn sel up vdda vssa

* decode
xmi1p upb up vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmi1n upb up vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmi2p selb sel vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmi2n selb sel vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* high_b = NAND(sel, up)
xmh1p high_b sel vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmh2p high_b up vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmh1n high_b sel high_mid vssa sg13_lv_nmos w=0.6u l=0.13u
xmh2n high_mid up vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xmh3p high high_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmh3n high high_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* low_b = NAND(sel, upb)
xml1p low_b sel vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xml2p low_b upb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xml1n low_b sel low_mid vssa sg13_lv_nmos w=0.6u l=0.13u
xml2n low_mid upb vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xml3p low low_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xml3n low low_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* P output
* the reference legs pass only their own rail, so one device each is enough for 20 fF in 5 ns
xmpr fb_p high_b vrefp vdda sg13_lv_pmos w=1u l=0.13u
xmpn fb_p low vrefn vssa sg13_lv_nmos w=0.5u l=0.13u
* the vcm gate is long because it passes 0.5 V at ss_cold
xmpcn fb_p selb vcm vssa sg13_lv_nmos w=1u l=0.5u
xmpcp fb_p sel vcm vdda sg13_lv_pmos w=1u l=0.5u

* N output
xmnr fb_n low_b vrefp vdda sg13_lv_pmos w=1u l=0.13u
xmnn fb_n high vrefn vssa sg13_lv_nmos w=0.5u l=0.13u
xmncn fb_n selb vcm vssa sg13_lv_nmos w=1u l=0.5u
xmncp fb_n sel vcm vdda sg13_lv_pmos w=1u l=0.5u

.ends fb_mux
