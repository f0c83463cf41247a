* Common-mode reference

.subckt vcm_gen vrefp vrefn vcm vssa

* divider
* Two equal rhigh strings of 17 squares leave 12 kOhm at vcm at tt (8 to 18 kOhm over the
* corners) and draw 21 uA from the 1 V reference (14 to 32 uA). The closed integrator reset passes the
* OTA's common-mode imbalance into vcm for the whole 32-clock wake, and a 46 kOhm divider let
* vcm move far enough to leave the outputs 23 mV off vcm at ss_cold once the reset opened.
* 2 um of width keeps the mismatch of vcm near 2 mV sigma.
xrt vrefp vcm vssa rhigh w=2e-6 l=34e-6
xrb vcm vrefn vssa rhigh w=2e-6 l=34e-6

* decoupling
* 5.4 pF holds vcm while the top plates and feedback capacitors reset onto it
xc1 vcm vssa cap_cmim w=30e-6 l=30e-6
xc2 vcm vssa cap_cmim w=30e-6 l=30e-6
xc3 vcm vssa cap_cmim w=30e-6 l=30e-6
xc4 vcm vssa cap_cmim w=30e-6 l=30e-6

.ends vcm_gen
