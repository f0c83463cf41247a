* Integrator OTA

.subckt ota inp inn outp outn vcm ibias en phi1 phi2 vdda vssa

* enable
xinvn en_b en vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xinvp en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u

* bias input
* When off, the pin is cut from the diode and tied to vdda, so a source that is still
* pushing current returns it to the supply instead of lifting the pin.
xsw ibias en bias_n vssa sg13_lv_nmos w=2u l=0.13u
xclamp ibias en vdda vdda sg13_lv_pmos w=1u l=0.13u
* 2.5 um fingers at 1 uA/um, as in the tail and the sinks, so that the ratios hold
xbn bias_n bias_n vssa vssa sg13_lv_nmos w=10u l=2u ng=4

* PMOS bias, 5 uA, in 5 um fingers at 1 uA/um
* The switch at the source cuts the leakage of the long NMOS when off (90 nA at ff_hot).
xbp1 bias_p bias_n bias_p_foot vssa sg13_lv_nmos w=5u l=2u ng=2
xfoot_p bias_p_foot en vssa vssa sg13_lv_nmos w=2u l=0.13u
xbp2 bias_p bias_p vdda vdda sg13_lv_pmos w=5u l=2u

* PMOS cascode bias, 5 uA
* The long triode device puts the folding nodes about 0.3 V below vdda at tt
* (0.25 V at ss_cold, 0.35 V at ff_hot).
xbc1 bias_pc bias_n bias_pc_foot vssa sg13_lv_nmos w=5u l=2u ng=2
xfoot_pc bias_pc_foot en vssa vssa sg13_lv_nmos w=2u l=0.13u
xbc2 bias_pc_mid bias_pc vdda vdda sg13_lv_pmos w=1u l=2u
xbc3 bias_pc bias_pc bias_pc_mid vdda sg13_lv_pmos w=2.8u l=0.4u

* booster reference, 2 uA
* The triode device sets ref_sink, the level the boosters hold on the sink drains. It follows
* the sink saturation voltage, 20 mV above it at ss_cold and 60 mV at ff_hot.
xbr1 ref_gate bias_p vdda vdda sg13_lv_pmos w=2u l=2u
xbr2 ref_gate ref_gate ref_sink vssa sg13_lv_nmos w=2u l=1u
xbr3 ref_sink ref_gate vssa vssa sg13_lv_nmos w=1u l=6u

* input pair, 40 uA each
* L = 1 um has Vth near 0.29 V at ss_cold, which leaves the tail 0.14 V at a 0.5 V input.
* 64 um2 a device keeps the pair's share of the offset near 0.7 mV sigma.
xtail tail bias_n vssa vssa sg13_lv_nmos w=85u l=2u ng=34
xinp drain_n inp tail vssa sg13_lv_nmos w=64u l=1u ng=8
xinn drain_p inn tail vssa sg13_lv_nmos w=64u l=1u ng=8

* input shunt
* 2 x 75 fF across the inputs lowers the feedback factor while S_int is open (phi1), where
* the phase margin is smallest, and costs little in phi2, where the array dominates.
* Two devices in opposite senses give each input one bottom plate.
xshp inp inn cap_cmim w=7u l=7u
xshn inn inp cap_cmim w=7u l=7u

* input cascodes
* They take the input pair's output conductance off the folding nodes.
xcinn fold_n casc_gate drain_n vssa sg13_lv_nmos w=24u l=0.5u ng=4
xcinp fold_p casc_gate drain_p vssa sg13_lv_nmos w=24u l=0.5u ng=4

* input cascode gate, a PMOS follower of the tail
* Its Vsg tracks the pair's Vgs, so the pair keeps about 0.2 V of Vds at every corner.
xgc1 casc_gate tail vssa vdda sg13_lv_pmos w=1u l=0.13u
xgc2 casc_gate bias_p vdda vdda sg13_lv_pmos w=4u l=2u

* folding sources, 65 uA each
* L = 2 um for output resistance at 0.3 V of Vsd
xsrcp fold_p bias_p vdda vdda sg13_lv_pmos w=60u l=2u ng=12
xsrcn fold_n bias_p vdda vdda sg13_lv_pmos w=60u l=2u ng=12

* PMOS cascodes, 24 uA each
* L = 0.4 um trades gain for the folding pole, which sets the phase margin in phi1
xpcp outp bias_pc fold_p vdda sg13_lv_pmos w=14u l=0.4u ng=2
xpcn outn bias_pc fold_n vdda sg13_lv_pmos w=14u l=0.4u ng=2

* NMOS cascodes, gates driven by the boosters
xncp outp gate_p sink_p vssa sg13_lv_nmos w=12u l=0.5u ng=2
xncn outn gate_n sink_n vssa sg13_lv_nmos w=12u l=0.5u ng=2

* sinks, six fixed fingers and five under common-mode control
* The fixed fingers must take what the folding stage leaves, because the closed integrator
* reset holds the outputs at vcm and hides a shortfall from the CMFB. With five, 3 uA a side
* went through the reset into vcm at ff_hot, and the output common mode stood 39 mV off
* once the reset opened. The sixth finger leaves about 0.5 uA a side.
xsfp sink_p bias_n vssa vssa sg13_lv_nmos w=15u l=2u ng=6
xsfn sink_n bias_n vssa vssa sg13_lv_nmos w=15u l=2u ng=6
xscp sink_p cmfb_gate vssa vssa sg13_lv_nmos w=12.5u l=2u ng=5
xscn sink_n cmfb_gate vssa vssa sg13_lv_nmos w=12.5u l=2u ng=5

* cascode boosters, 3 uA a side
* A PMOS pair senses the sink drain at about 0.2 V. Its short L gives the Vth that keeps
* the pair in saturation with its drain at the cascode gate, 0.55 V at ss_cold.
xbtp boost_tail_p bias_p vdda vdda sg13_lv_pmos w=5u l=2u
xb1p boost_out_p sink_p boost_tail_p vdda sg13_lv_pmos w=4u l=0.3u
xb2p boost_ref_p ref_sink boost_tail_p vdda sg13_lv_pmos w=4u l=0.3u
xb3p boost_ref_p boost_ref_p vssa vssa sg13_lv_nmos w=2u l=1u
xb4p boost_out_p boost_ref_p vssa vssa sg13_lv_nmos w=2u l=1u
xbtn boost_tail_n bias_p vdda vdda sg13_lv_pmos w=5u l=2u
xb1n boost_out_n sink_n boost_tail_n vdda sg13_lv_pmos w=4u l=0.3u
xb2n boost_ref_n ref_sink boost_tail_n vdda sg13_lv_pmos w=4u l=0.3u
xb3n boost_ref_n boost_ref_n vssa vssa sg13_lv_nmos w=2u l=1u
xb4n boost_out_n boost_ref_n vssa vssa sg13_lv_nmos w=2u l=1u

* booster loop probes, 0 V in series and 0 A to ground, for the loop-gain testbench
vprobe_boost_p gate_p boost_out_p dc 0 ac 0
iprobe_boost_p 0 boost_out_p dc 0 ac 0
vprobe_boost_n gate_n boost_out_n dc 0 ac 0
iprobe_boost_n 0 boost_out_n dc 0 ac 0

* common-mode feedback
* The sampling capacitors charge to vcm - bias_n in phi2 and sit across the sensing
* capacitors in phi1, so the sink gate settles where the output common mode is vcm.
xccp outp cmfb cap_cmim w=3.5u l=3.5u
xccn outn cmfb cap_cmim w=3.5u l=3.5u
xcsp sample_top_p sample_bot_p cap_cmim w=7u l=7u
xcsn sample_top_n sample_bot_n cap_cmim w=7u l=7u
* narrow switches, because their charge already lifts the common mode by 10 to 30 mV
xs1p sample_top_p phi1 outp vssa sg13_lv_nmos w=0.5u l=0.3u
xs2p sample_bot_p phi1 cmfb vssa sg13_lv_nmos w=0.5u l=0.3u
xs3p sample_top_p phi2 vcm vssa sg13_lv_nmos w=0.5u l=0.3u
xs4p sample_bot_p phi2 bias_n vssa sg13_lv_nmos w=0.5u l=0.3u
xs1n sample_top_n phi1 outn vssa sg13_lv_nmos w=0.5u l=0.3u
xs2n sample_bot_n phi1 cmfb vssa sg13_lv_nmos w=0.5u l=0.3u
xs3n sample_top_n phi2 vcm vssa sg13_lv_nmos w=0.5u l=0.3u
xs4n sample_bot_n phi2 bias_n vssa sg13_lv_nmos w=0.5u l=0.3u

* common-mode loop probe, between the capacitors and the sink gates
vprobe_cm cmfb_gate cmfb dc 0 ac 0
iprobe_cm 0 cmfb dc 0 ac 0

* power-down
xoff_bias_n bias_n en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xoff_bias_p bias_p en vdda vdda sg13_lv_pmos w=1u l=0.13u
xoff_bias_pc bias_pc en vdda vdda sg13_lv_pmos w=1u l=0.13u
xoff_ref ref_gate en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xoff_casc casc_gate en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xoff_gate_p gate_p en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xoff_gate_n gate_n en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xoff_cmfb cmfb en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xoff_top_p sample_top_p en_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xoff_top_n sample_top_n en_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xoff_bot_p sample_bot_p en_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xoff_bot_n sample_bot_n en_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* Outputs parked at vssa. At vcm the NMOS cascodes and sinks would pass 60 nA each
* from vcm at ff_hot, and the integrator reset is open while the amplifier is off.
xparkp outp en_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xparkn outn en_b vssa vssa sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
cw1 inp vssa 2f
cw2 inn vssa 2f
cw3 tail vssa 3f
cw4 drain_p vssa 2f
cw5 drain_n vssa 2f
cw6 fold_p vssa 3f
cw7 fold_n vssa 3f
cw8 outp vssa 3f
cw9 outn vssa 3f
cw10 sink_p vssa 2f
cw11 sink_n vssa 2f
cw12 gate_p vssa 1f
cw13 gate_n vssa 1f
cw14 cmfb vssa 2f
cw15 bias_n vssa 3f
cw16 bias_p vssa 3f
cw17 bias_pc vssa 2f
cw18 casc_gate vssa 1f
cw19 ref_sink vssa 1f

.ends ota
