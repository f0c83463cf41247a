* Capacitor array bit weights

* Each bit is stepped alone from a fresh reset: P group up to vrefp, N group down to vrefn.
* The differential step on X is its weight times a common factor, which the post script removes.

.param tstep=140n tedge=0.5n

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp vrefp_src 0 1.0
rrefp vrefp_src vrefp 5
vrefn vrefn_src 0 0
rrefn vrefn_src vrefn 5
vcm vcm_src 0 0.5
rcm vcm_src vcm 50
vin vin_src 0 0.5
rin vin_src vin 200

* controls
vscm scm_src 0 pulse({vdd} 0 40n {tedge} {tedge} 100n {tstep})
rscm scm_src s_cm 100
vsin s_in 0 0
vsint s_int 0 0
vhold hold 0 {vdd}

.subckt line_pair dp dn vdda vssa tstart=0 tedge=0.5n width=90n
vp p_src vssa pulse(0 {vdd} {tstart} {tedge} {tedge} {width} 1)
rp p_src dp 100
vn n_src vssa pulse({vdd} 0 {tstart} {tedge} {tedge} {width} 1)
rn n_src dn 100
.ends line_pair

xl0 dp0 dn0 vdda vssa line_pair tstart={60n+0*tstep}
xl1 dp1 dn1 vdda vssa line_pair tstart={60n+1*tstep}
xl2 dp2 dn2 vdda vssa line_pair tstart={60n+2*tstep}
xl3 dp3 dn3 vdda vssa line_pair tstart={60n+3*tstep}
xl4 dp4 dn4 vdda vssa line_pair tstart={60n+4*tstep}
xl5 dp5 dn5 vdda vssa line_pair tstart={60n+5*tstep}
xl6 dp6 dn6 vdda vssa line_pair tstart={60n+6*tstep}
xl7 dp7 dn7 vdda vssa line_pair tstart={60n+7*tstep}
xl8 dp8 dn8 vdda vssa line_pair tstart={60n+8*tstep}
xl9 dp9 dn9 vdda vssa line_pair tstart={60n+9*tstep}
xlt dpt dnt vdda vssa line_pair tstart={60n+10*tstep}

* bit switches
xsp9 b_p9 vin vrefp vrefn s_in dp9 vdda vssa bit_switch units=16
xsp8 b_p8 vin vrefp vrefn s_in dp8 vdda vssa bit_switch units=8
xsp7 b_p7 vin vrefp vrefn s_in dp7 vdda vssa bit_switch units=4
xsp6 b_p6 vin vrefp vrefn s_in dp6 vdda vssa bit_switch units=2
xsp5 b_p5 vin vrefp vrefn s_in dp5 vdda vssa bit_switch units=1
xsp4 b_p4 vin vrefp vrefn s_in dp4 vdda vssa bit_switch units=16
xsp3 b_p3 vin vrefp vrefn s_in dp3 vdda vssa bit_switch units=8
xsp2 b_p2 vin vrefp vrefn s_in dp2 vdda vssa bit_switch units=4
xsp1 b_p1 vin vrefp vrefn s_in dp1 vdda vssa bit_switch units=2
xsp0 b_p0 vin vrefp vrefn s_in dp0 vdda vssa bit_switch units=1
xspt t_p vin vrefp vrefn s_in dpt vdda vssa bit_switch units=1
xsn9 b_n9 vin vrefp vrefn s_in dn9 vdda vssa bit_switch units=16
xsn8 b_n8 vin vrefp vrefn s_in dn8 vdda vssa bit_switch units=8
xsn7 b_n7 vin vrefp vrefn s_in dn7 vdda vssa bit_switch units=4
xsn6 b_n6 vin vrefp vrefn s_in dn6 vdda vssa bit_switch units=2
xsn5 b_n5 vin vrefp vrefn s_in dn5 vdda vssa bit_switch units=1
xsn4 b_n4 vin vrefp vrefn s_in dn4 vdda vssa bit_switch units=16
xsn3 b_n3 vin vrefp vrefn s_in dn3 vdda vssa bit_switch units=8
xsn2 b_n2 vin vrefp vrefn s_in dn2 vdda vssa bit_switch units=4
xsn1 b_n1 vin vrefp vrefn s_in dn1 vdda vssa bit_switch units=2
xsn0 b_n0 vin vrefp vrefn s_in dn0 vdda vssa bit_switch units=1
xsnt t_n vin vrefp vrefn s_in dnt vdda vssa bit_switch units=1

* array, top switches with S_int open, and the SAR comparator as the load on X
xarr b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0
+ t_p t_n x_p x_n a_p a_n vssa cdac_array
xtp x_p a_p vcm vcm s_cm s_int hold vdda vssa top_switch
xtn x_n a_n vcm vcm s_cm s_int hold vdda vssa top_switch
xcmp x_n x_p vssa cmp cmp_b vdda vssa comparator

.control
set num_threads=1
* reltol 1e-4 and a 1 ns step limit moved no weight, DNL or INL by more than 6e-5 LSB
* from reltol 1e-6 with a 0.1 ns limit at tt, ss_cold and ff_hot, in a quarter of the time or less.
option method=gear reltol=1e-4
tran 0.1n 1.56u 0 1n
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
