* Drawn capacitor array bit weights

* Each bit is stepped alone from a fresh reset: P plates from 0 V up to 1.0 V, N plates down.
* The post script removes the common factor of the steps on X.

.param tstep=140n tedge=0.5n rdrv=200

* ground and common mode
vssa vssa 0 0
vcm vcm_src 0 0.5
rcm vcm_src vcm 50

* reset of X and A, released 40 ns into each step
vrst rst_src 0 pulse({vdd} 0 40n {tedge} {tedge} 100n {tstep})
rrst rst_src rst 100
.model reset_switch sw vt={vdd/2} vh=0.1 ron=20 roff=1e13
sxp x_p vcm rst 0 reset_switch
sxn x_n vcm rst 0 reset_switch
sap a_p vcm rst 0 reset_switch
san a_n vcm rst 0 reset_switch

* bottom plate drivers
.subckt plate_pair dp dn tstart=0
vp p_src 0 pulse(0 1.0 {tstart} {tedge} {tedge} 90n 1)
rp p_src dp {rdrv}
vn n_src 0 pulse(1.0 0 {tstart} {tedge} {tedge} 90n 1)
rn n_src dn {rdrv}
.ends plate_pair

xd0 b_p0 b_n0 plate_pair tstart={60n+0*tstep}
xd1 b_p1 b_n1 plate_pair tstart={60n+1*tstep}
xd2 b_p2 b_n2 plate_pair tstart={60n+2*tstep}
xd3 b_p3 b_n3 plate_pair tstart={60n+3*tstep}
xd4 b_p4 b_n4 plate_pair tstart={60n+4*tstep}
xd5 b_p5 b_n5 plate_pair tstart={60n+5*tstep}
xd6 b_p6 b_n6 plate_pair tstart={60n+6*tstep}
xd7 b_p7 b_n7 plate_pair tstart={60n+7*tstep}
xd8 b_p8 b_n8 plate_pair tstart={60n+8*tstep}
xd9 b_p9 b_n9 plate_pair tstart={60n+9*tstep}
xdt t_p t_n plate_pair tstart={60n+10*tstep}

* array
xarr b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0
+ t_p t_n x_p x_n a_p a_n vssa cdac_array

* loads: comparator gates on X, top-plate switches on X and A
* 18 fF is the comparator's input gate at the end of a decision. The top-plate switches load
* X with 530 fF (their X capacitor and junctions) and A with 41 fF, from an AC run of
* spice/top_switch.sp at tt with the switches open. The trim counts on the 41 fF.
ccp x_p vssa 18f
ccn x_n vssa 18f
cjxp x_p vssa 530f
cjxn x_n vssa 530f
cjap a_p vssa 41f
cjan a_n vssa 41f

.control
set num_threads=1
option reltol=1e-6
save x_p x_n
tran 0.1n 1.56u
let vd = v(x_p) - v(x_n)
let k = 0
while k <= 10
  let tb = 55e-9 + k*140e-9
  let ta = 130e-9 + k*140e-9
  meas tran before find vd at=$&tb
  meas tran after find vd at=$&ta
  let step = after - before
  if k < 10
    echo "step$&k $&step" >> weights.txt
    echo "step$&k = $&step"
  else
    echo "step_term $&step" >> weights.txt
    echo "step_term = $&step"
  end
  let k = k + 1
end
.endc

.end
