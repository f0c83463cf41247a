* StrongArm comparator

.subckt comparator inp inn clk outp outn vdda vssa

* clock inverter
* clk high evaluates, so the PMOS tail and the NMOS resets take its complement
xmcp clkb clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xmcn clkb clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* tail
* Sized to limit the pair current at tt and ff, which lowers the pair's overdrive
* and its noise there. At ss_cold the pair itself is the limit.
xmt tail clkb vdda vdda sg13_lv_pmos w=1u l=0.3u

* input pair
* PMOS for half the Vt mismatch of NMOS at equal gate area
* 1.5 um2 keeps the gate under 18 fF in triode at the end of a decision
* L = 0.5 um has Vth about 0.47 V at ss_cold against 0.58 V of Vsg at a 0.5 V input
xm1 dn inp tail vdda sg13_lv_pmos w=3u l=0.5u ng=2
xm2 dp inn tail vdda sg13_lv_pmos w=3u l=0.5u ng=2

* integration capacitors
* They lengthen the integration before the latch engages, which sets the noise. At
* 6.2 um the noise at ff_hot is 0.40 mV against 0.49 mV at 4.4 um, which the converter's
* SNDR needs there, and the decision at 1 mV takes 16 ns at ss_cold.
* An imbalance of 1 fF between dn and dp, or between latn and latp, moves the offset
* by a few mV, so both pairs must be drawn symmetric.
xci1 dn vssa cap_cmim w=6.2e-6 l=6.2e-6
xci2 dp vssa cap_cmim w=6.2e-6 l=6.2e-6

* latch
* the PMOS pair sits in series with the inputs, so it is long to keep its offset small
xm3 latn latp dn vdda sg13_lv_pmos w=1u l=0.5u
xm4 latp latn dp vdda sg13_lv_pmos w=1u l=0.5u
* long NMOS pair, so that latp and latn pause below the buffer threshold at ss_cold
xm5 latn latp vssa vssa sg13_lv_nmos w=0.6u l=0.5u
xm6 latp latn vssa vssa sg13_lv_nmos w=0.6u l=0.5u

* precharge to ground
xmr1 dn clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmr2 dp clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmr3 latn clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xmr4 latp clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* buffers
* They isolate the latch nodes from the state of the SR latch. A narrow short NMOS
* keeps the threshold near 0.6 V at tt and 0.52 V at ss_cold, above the pause of
* latp and latn before they split.
xmbp1 setb latp vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmbn1 setb latp vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xmbp2 resetb latn vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmbn2 resetb latn vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* NAND SR latch
xmsp1 outp setb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmsp2 outp outn vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmsn1 outp setb set_mid vssa sg13_lv_nmos w=0.6u l=0.13u
xmsn2 set_mid outn vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xmrp1 outn resetb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmrp2 outn outp vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmrn1 outn resetb reset_mid vssa sg13_lv_nmos w=0.6u l=0.13u
xmrn2 reset_mid outp vssa vssa sg13_lv_nmos w=0.6u l=0.13u

* estimated wire loads
cw1 tail vssa 1f
cw2 dn vssa 0.5f
cw3 dp vssa 0.5f
cw4 latn vssa 1f
cw5 latp vssa 1f
cw6 clkb vssa 1f
cw7 setb vssa 0.5f
cw8 resetb vssa 0.5f
cw9 outp vssa 1f
cw10 outn vssa 1f

.ends comparator
