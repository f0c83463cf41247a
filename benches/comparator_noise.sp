Comparator noise estimate

.param period=62.5n
.param vcm=0.5
.param vhold=0.2

* supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* clocked copy for the integration window
vck ck 0 pulse({vdd} 0 {period/2-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rck ck ckin 200
xdp clk ckin vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdn clk ckin 0 0 sg13_lv_nmos w=1u l=0.13u
vtp tsp 0 {vcm+0.5m}
vtn tsn 0 {vcm-0.5m}
rtp tsp tinp 1k
rtn tsn tinn 1k
ctinp tinp 0 2.6p
ctinn tinn 0 2.6p
xtran tinp tinn clk toutp toutn vdda 0 comparator
ctp toutp 0 3f
ctn toutn 0 3f

* frozen copy in the integration phase
* Sources hold the pair drains at 0.2 V and the latch nodes at 0 V, as before the
* latch engages. Their currents are the drain currents of the input pair.
vclkhi clkhi 0 {vdd}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xhold inp inn clkhi houtp houtn vdda 0 comparator
vholdn xhold.dn 0 {vhold}
vholdp xhold.dp 0 {vhold}
vlatn xhold.latn 0 0
vlatp xhold.latp 0 0

* differential drain current as a voltage, 1 V per mA
hsensep sense_mid 0 vholdp 1k
hsensen sense sense_mid vholdn -1k

.control
set num_threads=1
option method=gear reltol=1e-4

* measure the integration window
* It runs from the clock edge until the latch PMOS conducts, which ends the
* first phase. The later phases also integrate, so the estimate is high. Reset
* kT/C on dn and dp and the latch devices are left out.
save v(vdda) v(clk) v(xtran.latn)
tran 10p 100n 0 50p
let half = v(vdda)[0]/2
meas tran clock_edge when v(clk)=$&half rise=1
meas tran latch_start when v(xtran.latn)=0.05 rise=1 td=$&clock_edge
let window = latch_start - clock_edge
set window = "$&window"
delete all

* bias of the frozen copy
op
let drain_current_ua = abs(i(vholdp))*1e6
print v(xhold.tail) drain_current_ua

* input capacitance in the integration phase
ac lin 1 1meg 1meg
let input_cap_ff = -imag(i(vinp))/(2*pi*1e6)*1e15
set input_cap = "$&input_cap_ff"

* input-referred noise
* An integration over the window weights the input density by sinc squared.
noise v(sense) vinp dec 20 10k 100g
setplot noise1
let freq = real(frequency)
let density = inoise_spectrum^2
let shape = (sin(pi*freq*$window)/(pi*freq*$window))^2
let variance = integ(density*shape)
let noise_uv = sqrt(variance[length(variance)-1])*1e6
let window_ps = $window*1e12
let input_cap_ff = $input_cap
print window_ps noise_uv input_cap_ff
rusage time
.endc

.end
