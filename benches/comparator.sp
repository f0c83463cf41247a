Comparator decision testbench

.param period=62.5n
.param vcm=0.5
.param vstep=1m

* supplies
* the clock driver has its own source so that vdda carries only the comparator
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* array top plates
* the differential input alternates between +1 mV and -1 mV, changing early in each precharge
vsp sp 0 pulse({vcm+vstep/2} {vcm-vstep/2} {period+2n} 1n 1n {period-1n} {2*period})
vsn sn 0 pulse({vcm-vstep/2} {vcm+vstep/2} {period+2n} 1n 1n {period-1n} {2*period})
rsp sp inp 1k
rsn sn inn 1k
cxp inp 0 2.6p
cxn inn 0 2.6p

* clock driver
* the source is inverted by the driver, so clk starts low in precharge
vck ck 0 pulse({vdd} 0 {period/2-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rck ck ckin 200
xdp clk ckin vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdn clk ckin 0 0 sg13_lv_nmos w=1u l=0.13u

* device under test
xdut inp inn clk outp outn vdda 0 comparator

* controller bridge inputs
cop outp 0 3f
con outn 0 3f

* start opposite to the first decision, so every decision toggles both outputs
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdda) v(clk) v(outp) v(outn) v(inp) v(inn) i(vdda) i(vdrv)
tran 20p 530n 0 50p

* decision delay and sign
let half = v(vdda)[0]/2
let decisions = 8
let worst = 0
let wrong = 0
let k = 1
while k le decisions
  meas tran clock_edge when v(clk)=$&half rise=$&k
  let positive = k % 2
  if positive
    meas tran output_edge when v(outp)=$&half rise=1 td=$&clock_edge
  else
    meas tran output_edge when v(outn)=$&half rise=1 td=$&clock_edge
  end
  let delay = output_edge - clock_edge
  if delay gt worst
    let worst = delay
  end
  let sample_time = clock_edge + 50e-9
  meas tran sampled_output find v(outp) at=$&sample_time
  let high = sampled_output gt half
  if high ne positive
    let wrong = wrong + 1
  end
  let k = k + 1
end

* energy over whole clock periods
meas tran window_start when v(clk)=$&half rise=2
meas tran window_stop when v(clk)=$&half rise=$&decisions
meas tran charge integ i(vdda) from=$&window_start to=$&window_stop
meas tran driver_charge integ i(vdrv) from=$&window_start to=$&window_stop
let periods = decisions - 2

let t_decide_ns = worst*1e9
let wrong_decisions = wrong
let energy_fj = abs(charge)*v(vdda)[0]/periods*1e15
let clock_driver_energy_fj = abs(driver_charge)*v(vdda)[0]/periods*1e15
print t_decide_ns wrong_decisions energy_fj clock_driver_energy_fj
rusage time
.endc

.end
