* Transition pattern steps of the array

* Each major-carrier transition is applied as in a reading: a reset with pattern A (code A,
* bit i set and the lower bits clear), then the step to pattern B (code B, bit i clear and the
* lower bits set) while X floats. The inverted reading complements both patterns. X stays within a few mV of vcm, as
* it does when a transition is decided or integrated. The top plates, the X capacitor and the
* SAR comparator are connected as in the cdac bench, whose steps normalise these ones.

.param tedge=0.5n topen=5n tmove=20n
.param code_a=512 code_b=511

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

* controls, starting in reset
vscm scm_src 0 pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
rscm scm_src s_cm 100
vsin s_in 0 0
vsint s_int 0 0
vhold hold 0 {vdd}

* one bit's line pair, at code A until tmove and at code B after
.subckt mct_lines dp dn vdda vssa weight=1
.param level_a={floor(code_a/weight)-2*floor(code_a/(2*weight))}
.param level_b={floor(code_b/weight)-2*floor(code_b/(2*weight))}
vp p_src vssa pwl(0 {vdd*level_a} {tmove} {vdd*level_a} {tmove+tedge} {vdd*level_b})
rp p_src dp 100
vn n_src vssa pwl(0 {vdd*(1-level_a)} {tmove} {vdd*(1-level_a)} {tmove+tedge} {vdd*(1-level_b)})
rn n_src dn 100
.ends mct_lines

xl0 dp0 dn0 vdda vssa mct_lines weight=1
xl1 dp1 dn1 vdda vssa mct_lines weight=2
xl2 dp2 dn2 vdda vssa mct_lines weight=4
xl3 dp3 dn3 vdda vssa mct_lines weight=8
xl4 dp4 dn4 vdda vssa mct_lines weight=16
xl5 dp5 dn5 vdda vssa mct_lines weight=32
xl6 dp6 dn6 vdda vssa mct_lines weight=64
xl7 dp7 dn7 vdda vssa mct_lines weight=128
xl8 dp8 dn8 vdda vssa mct_lines weight=256
xl9 dp9 dn9 vdda vssa mct_lines weight=512

* bit switches, terminations held as in conversion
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
xspt t_p vin vrefp vrefn s_in vssa vdda vssa bit_switch units=1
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
xsnt t_n vin vrefp vrefn s_in vdda vdda vssa bit_switch units=1

* array, top switches with S_int open, and the SAR comparator as the load on X
xarr b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0
+ t_p t_n x_p x_n a_p a_n vssa cdac_array
xtp x_p a_p vcm vcm s_cm s_int hold vdda vssa top_switch
xtn x_n a_n vcm vcm s_cm s_int hold vdda vssa top_switch
xcmp x_n x_p vssa cmp cmp_b vdda vssa comparator

.control
set num_threads=1
option method=gear reltol=1e-5
save v(x_p) v(x_n)

* step every transition in both directions, one transient each
* Transition i moves from code 2^i to 2^i - 1 in the direct reading, and from the
* complement of 2^i to that of 2^i - 1 in the inverted one.
let transition = 9
foreach weight 512 256 128 64 32 16 8 4 2 1
  foreach inverted 0 1
    if $inverted = 0
      let first = $weight
      let second = $weight - 1
    else
      let first = 1023 - $weight
      let second = 1024 - $weight
    end
    alterparam code_a = $&first
    alterparam code_b = $&second
    reset
    tran 0.5n 91n
    let vd = v(x_p) - v(x_n)
    meas tran before find vd at=18n
    meas tran after find vd at=90n
    let step = after - before
    if $inverted = 0
      echo "direct$&transition $&step" >> steps.txt
      echo "step_direct$&transition = $&step"
    else
      echo "inverted$&transition $&step" >> steps.txt
      echo "step_inverted$&transition = $&step"
    end
  end
  let transition = transition - 1
end
.endc

.end
