* Common-mode reference

.subckt vcm_gen vrefp vrefn vcm vssa

* divider
* two equal rhigh strings draw about 5 uA from the 1 V reference
xrt vrefp vcm vssa rhigh w=0.5e-6 l=34e-6
xrb vcm vrefn vssa rhigh w=0.5e-6 l=34e-6

* decoupling
* 5.4 pF holds vcm while the top plates and feedback capacitors reset onto it
xc1 vcm vssa cap_cmim w=30e-6 l=30e-6
xc2 vcm vssa cap_cmim w=30e-6 l=30e-6
xc3 vcm vssa cap_cmim w=30e-6 l=30e-6
xc4 vcm vssa cap_cmim w=30e-6 l=30e-6

.ends vcm_gen
