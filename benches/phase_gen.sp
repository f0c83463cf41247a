* Phase generator ordering testbench

* controller timing
* The controller lines follow ck, about 0.5 ns after the clk source edge. Clocks 0 to 3
* track, 4 and 5 convert, 6 to 9 wake and reset the test circuitry, and phi1 and phi2
* then alternate from clock 10, with phi2 in the odd clocks.
.param tclk=62.5n tctl=0.5n tedge=0.1n
.func rise(k) {tclk/2+k*tclk+tctl}
.func fall(k) {(k+1)*tclk+tctl}

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* clock
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50

* conversion lines, changed on the rising edge
vsmp smp_src 0 pwl(0 {vddd} {rise(4)} {vddd} {rise(4)+tedge} 0)
rsmp smp_src smp 100
vcmp_en cmp_en_src 0 pwl(0 0 {rise(4)} 0 {rise(4)+tedge} {vddd} {rise(6)} {vddd} {rise(6)+tedge} 0)
rcmp_en cmp_en_src cmp_en 100

* test-mode lines changed on the rising edge
vota_en ota_en_src 0 pwl(0 0 {rise(6)} 0 {rise(6)+tedge} {vddd})
rota_en ota_en_src ota_en 100
vint_rst int_rst_src 0 pwl(0 0 {rise(6)} 0 {rise(6)+tedge} {vddd} {rise(10)} {vddd} {rise(10)+tedge} 0)
rint_rst int_rst_src int_rst 100
vphase phase_src 0 pulse(0 {vddd} {rise(11)} {tedge} {tedge} {tclk-tedge} {2*tclk})
rphase phase_src phase 100

* test-mode lines changed on the falling edge
* fb_on is high from the middle of phi2 to the middle of phi1, and up takes a new
* decision in the middle of every phi1.
vfb_on fb_on_src 0 pulse(0 {vddd} {fall(11)} {tedge} {tedge} {tclk-tedge} {2*tclk})
rfb_on fb_on_src fb_on 100
vup up_src 0 pulse(0 {vddd} {fall(10)} {tedge} {tedge} {2*tclk-tedge} {4*tclk})
rup up_src up 100

* array pattern of transition 9
* The first SAR trial sets dac9 on the rising edge. In test mode the pattern is
* 1000000000 in phi1 and 0111111111 from the middle of phi2.
vdac_msb dac_msb_src 0 pwl(0 0 {rise(4)} 0 {rise(4)+tedge} {vddd}
+ {fall(11)} {vddd} {fall(11)+tedge} 0 {fall(12)} 0 {fall(12)+tedge} {vddd}
+ {fall(13)} {vddd} {fall(13)+tedge} 0 {fall(14)} 0 {fall(14)+tedge} {vddd}
+ {fall(15)} {vddd} {fall(15)+tedge} 0)
vdac_rest dac_rest_src 0 pulse(0 {vddd} {fall(11)} {tedge} {tedge} {tclk-tedge} {2*tclk})
rdac9 dac_msb_src dac9 100
rdac8 dac_rest_src dac8 100
rdac7 dac_rest_src dac7 100
rdac6 dac_rest_src dac6 100
rdac5 dac_rest_src dac5 100
rdac4 dac_rest_src dac4 100
rdac3 dac_rest_src dac3 100
rdac2 dac_rest_src dac2 100
rdac1 dac_rest_src dac1 100
rdac0 dac_rest_src dac0 100

* device under test
xdut clk smp cmp_en ota_en int_rst phase fb_on up dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ ck s_cm s_in s_int hold rst c1 c2 q1 q2 sel up_o dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdda vssa phase_gen

* loads
* Gate loads were taken from the next stages' own netlists at tt, as the charge
* of a 0 to vdd step divided by vdd. The rest is an estimate of the wire.
* ck, controller clock pin and wire
cck ck 0 10f
* s_cm, X and A resets of both top switches and both CsR resets (226 fF) and wire
cs_cm s_cm 0 245f
* s_in, sampling gates of all 22 bottom-plate groups (196 fF) and wire along the array
cs_in s_in 0 225f
* s_int, S_int of both top switches and both CsR switches (116 fF) and wire
cs_int s_int 0 130f
* hold, summing-node holds and X capacitor switches of both top switches (10 fF) and wire
chold hold 0 14f
* rst, both integrator reset switches (17 fF) and wire
crst rst 0 20f
* c1 and c2, one comparator clock inverter each (3 fF) and wire
cc1 c1 0 8f
cc2 c2 0 8f
* q1 and q2, four CMFB switches each (4 fF) and wire
cq1 q1 0 8f
cq2 q2 0 8f
* sel and up_o, feedback multiplexer decode (9 fF and 4 fF) and wire
csel sel 0 12f
cup_o up_o 0 7f
* dp and dn, one bottom-plate group's pattern gates each (3.5 fF) and wire
cdp9 dp9 0 6f
cdp8 dp8 0 6f
cdp7 dp7 0 6f
cdp6 dp6 0 6f
cdp5 dp5 0 6f
cdp4 dp4 0 6f
cdp3 dp3 0 6f
cdp2 dp2 0 6f
cdp1 dp1 0 6f
cdp0 dp0 0 6f
cdn9 dn9 0 6f
cdn8 dn8 0 6f
cdn7 dn7 0 6f
cdn6 dn6 0 6f
cdn5 dn5 0 6f
cdn4 dn4 0 6f
cdn3 dn3 0 6f
cdn2 dn2 0 6f
cdn1 dn1 0 6f
cdn0 dn0 0 6f

.control
set num_threads=1
* KLU, because the default solver's gmin stepping fails on the operating point at ss_cold
option method=gear reltol=1e-4 klu
save v(vdda) v(s_cm) v(s_in) v(s_int) v(c2) v(q1) v(q2) v(dp9) v(dn9) v(dp0) v(dn0)
tran 10p 1045n 0 50p

let half = v(vdda)[0]/2
let tclk = 62.5e-9

* s_cm before s_in at the end of tracking
meas tran t_cm_open when v(s_cm)=$&half fall=1
meas tran t_in_open when v(s_in)=$&half fall=1
let s_in_after_s_cm = t_in_open - t_cm_open

* phi2 to phi1, S_int before the reset and before c2
let reset_after_int = 1
let c2_after_int = 1
let k = 12
while k le 16
  let edge = tclk/2 + k*tclk
  meas tran t_int_open when v(s_int)=$&half fall=1 td=$&edge
  meas tran t_cm_close when v(s_cm)=$&half rise=1 td=$&t_int_open
  meas tran t_c2_fire when v(c2)=$&half rise=1 td=$&edge
  let margin = t_cm_close - t_int_open
  if margin lt reset_after_int
    let reset_after_int = margin
  end
  let margin = t_c2_fire - t_int_open
  if margin lt c2_after_int
    let c2_after_int = margin
  end
  let k = k + 2
end

* middle of phi2, the array before S_int
let int_after_dac = 1
let k = 11
while k le 15
  let edge = (k+1)*tclk
  meas tran t_int_close when v(s_int)=$&half rise=1 td=$&edge
  meas tran t_dp9 when v(dp9)=$&half cross=1 td=$&edge
  meas tran t_dn9 when v(dn9)=$&half cross=1 td=$&edge
  meas tran t_dp0 when v(dp0)=$&half cross=1 td=$&edge
  meas tran t_dn0 when v(dn0)=$&half cross=1 td=$&edge
  let lines = vector(4)
  let lines[0] = t_dp9
  let lines[1] = t_dn9
  let lines[2] = t_dp0
  let lines[3] = t_dn0
  let margin = t_int_close - vecmax(lines)
  if margin lt int_after_dac
    let int_after_dac = margin
  end
  let k = k + 2
end

* CMFB clocks, both edges of every test clock
let cmfb_gap = 1
let k = 11
while k le 15
  let edge = tclk/2 + k*tclk
  meas tran t_q2_fall when v(q2)=$&half fall=1 td=$&edge
  meas tran t_q1_rise when v(q1)=$&half rise=1 td=$&edge
  let margin = t_q1_rise - t_q2_fall
  if margin lt cmfb_gap
    let cmfb_gap = margin
  end
  let edge = (k+1)*tclk
  meas tran t_q1_fall when v(q1)=$&half fall=1 td=$&edge
  meas tran t_q2_rise when v(q2)=$&half rise=1 td=$&edge
  let margin = t_q2_rise - t_q1_fall
  if margin lt cmfb_gap
    let cmfb_gap = margin
  end
  let k = k + 1
end

let s_in_after_s_cm_ns = s_in_after_s_cm*1e9
let reset_after_int_ns = reset_after_int*1e9
let int_after_dac_ns = int_after_dac*1e9
let cmfb_gap_ns = cmfb_gap*1e9
let c2_after_int_ns = c2_after_int*1e9
print s_in_after_s_cm_ns reset_after_int_ns int_after_dac_ns cmfb_gap_ns c2_after_int_ns
rusage time
.endc

.end
