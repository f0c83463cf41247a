* Leakage onto a floating top plate

* Five copies of the top-plate switches and the SAR comparator input hold X at levels
* across its range, with the resets open and the summing node held at vcm as in a
* conversion. The current each level source supplies is what the switches leak from X.

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm_src 0 0.5
rcm vcm_src vcm 50

* switches open, summing node held
vscm s_cm 0 0
vsint s_int 0 0
vhold hold 0 {vdd}

.subckt plate x vcm s_cm s_int hold vdda vssa
xtop x a vcm sum s_cm s_int hold vdda vssa top_switch
xcmp x vcm vssa outp outn vdda vssa comparator
* A rests at vcm
va a vcm 0
.ends plate

* X levels
vx1 x1 0 0.02
vx2 x2 0 0.1
vx3 x3 0 0.25
vx4 x4 0 0.75
vx5 x5 0 0.98
xp1 x1 vcm s_cm s_int hold vdda vssa plate
xp2 x2 vcm s_cm s_int hold vdda vssa plate
xp3 x3 vcm s_cm s_int hold vdda vssa plate
xp4 x4 vcm s_cm s_int hold vdda vssa plate
xp5 x5 vcm s_cm s_int hold vdda vssa plate

.control
set num_threads=1
option method=gear reltol=1e-4
op

* current into each X from the switches, positive when it raises X
let leak_20mv_na = 1e9*i(vx1)
let leak_100mv_na = 1e9*i(vx2)
let leak_250mv_na = 1e9*i(vx3)
let leak_750mv_na = 1e9*i(vx4)
let leak_980mv_na = 1e9*i(vx5)
print leak_20mv_na leak_100mv_na leak_250mv_na leak_750mv_na leak_980mv_na
.endc

.end
