Supply current, active and power-down
.param tdown=6u

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Enable, power-down at tdown with the clock running, enable again, and power-down at tstop
* Each input has 1 kOhm of source and 1 pF of pin.
.param tstop=16.02u
ven ensrc 0 pwl(0 0 0.1u 0 0.102u {vdd} {tdown} {vdd} {tdown+2n} 0 11u 0 11.002u {vdd} {tstop} {vdd} {tstop+2n} 0)
ren ensrc en 1k
cen en 0 1p

* Reference current from the supply, off 1 us after en falls
iib vdd ibias pwl(0 0 0.1u 0 0.102u 10u {tdown+1u} 10u {tdown+1.002u} 0 11u 0 11.002u 10u {tstop+1u} 10u {tstop+1.002u} 0)

* Clock
* It runs through the first power-down. Its last rising edge comes 10 ns before the second
* power-down and it stops low 50 ns after it, so the sequencer never sees en low on a clock edge.
vclk clksrc 0 pulse(0 {vdd} 10n 2n 2n 123n 250n 65)
rclk clksrc clk 1k
cclk clk 0 1p

* Count pins at the minimum wait
vwc wcsrc 0 0
rwc0 wcsrc wc0 1k
rwc1 wcsrc wc1 1k
rwc2 wcsrc wc2 1k
rwc3 wcsrc wc3 1k
rwc4 wcsrc wc4 1k
rwc5 wcsrc wc5 1k

* Inputs at the IP's common mode
edrive drive vcm vcm 0 0
rinp drive inp 1k
rinn drive inn 1k

* Whole circuit with the synthesised sequencer
.include ip/ladder.sp
.include ip/tuning.sp
.include ip/zamtune.sp
.include $ROOT/build/rtl/wake_sequencer.sp
xdut vdd vss inp inn outp outn vcm ibias clk en wc0 wc1 wc2 wc3 wc4 wc5 ready zamtune

* Output loads
coutp outp 0 200f
coutn outn 0 200f
cready ready 0 200f

* Empty hold
* x, vc_int and vc float in power-down, with no DC path in an operating point, so their charge
* is given.
.ic v(xdut.vc_int)=0.6 v(xdut.xtuning.x)=0.6 v(xdut.vc)=0.6

* Keep the time step short while the biases start
* A Newton step that diverges leaves NaN in the solution, and every retry starts from it, because
* the kit's OSDI models take no predictor, so the run stops with "timestep too small". It happens
* most often as the biases start. Breakpoints every 1 ns hold the step short there, after both
* enable edges and where the hold turns the biases off with the clock running, and every 2 ns
* where en_slow turns them off with the clock stopped.
vsteps steps 0 pwl(0 0
+ 0.100u 0 0.101u 0 0.102u 0 0.103u 0 0.104u 0 0.105u 0 0.106u 0 0.107u 0 0.108u 0 0.109u 0
+ 0.110u 0 0.111u 0 0.112u 0 0.113u 0 0.114u 0 0.115u 0 0.116u 0 0.117u 0 0.118u 0 0.119u 0
+ 0.120u 0 0.121u 0 0.122u 0 0.123u 0 0.124u 0 0.125u 0 0.126u 0 0.127u 0 0.128u 0 0.129u 0
+ 0.130u 0 0.131u 0 0.132u 0 0.133u 0 0.134u 0 0.135u 0 0.136u 0 0.137u 0 0.138u 0 0.139u 0
+ 0.140u 0 0.141u 0 0.142u 0 0.143u 0 0.144u 0 0.145u 0 0.146u 0 0.147u 0 0.148u 0 0.149u 0
+ 0.150u 0 0.151u 0 0.152u 0 0.153u 0 0.154u 0 0.155u 0 0.156u 0 0.157u 0 0.158u 0 0.159u 0
+ 0.160u 0 0.161u 0 0.162u 0 0.163u 0 0.164u 0 0.165u 0 0.166u 0 0.167u 0 0.168u 0 0.169u 0
+ 0.170u 0 0.171u 0 0.172u 0 0.173u 0 0.174u 0 0.175u 0 0.176u 0 0.177u 0 0.178u 0 0.179u 0
+ 0.180u 0 0.181u 0 0.182u 0 0.183u 0 0.184u 0 0.185u 0 0.186u 0 0.187u 0 0.188u 0 0.189u 0
+ 0.190u 0 0.191u 0 0.192u 0 0.193u 0 0.194u 0 0.195u 0 0.196u 0 0.197u 0 0.198u 0 0.199u 0
+ 6.000u 0 6.001u 0 6.002u 0 6.003u 0 6.004u 0 6.005u 0 6.006u 0 6.007u 0 6.008u 0 6.009u 0
+ 6.010u 0 6.011u 0 6.012u 0 6.013u 0 6.014u 0 6.015u 0 6.016u 0 6.017u 0 6.018u 0 6.019u 0
+ 6.020u 0 6.021u 0 6.022u 0 6.023u 0 6.024u 0 6.025u 0 6.026u 0 6.027u 0 6.028u 0 6.029u 0
+ 6.030u 0 6.031u 0 6.032u 0 6.033u 0 6.034u 0 6.035u 0 6.036u 0 6.037u 0 6.038u 0 6.039u 0
+ 6.040u 0 6.041u 0 6.042u 0 6.043u 0 6.044u 0 6.045u 0 6.046u 0 6.047u 0 6.048u 0 6.049u 0
+ 6.050u 0 6.051u 0 6.052u 0 6.053u 0 6.054u 0 6.055u 0 6.056u 0 6.057u 0 6.058u 0 6.059u 0
+ 6.060u 0 6.061u 0 6.062u 0 6.063u 0 6.064u 0 6.065u 0 6.066u 0 6.067u 0 6.068u 0 6.069u 0
+ 6.070u 0 6.071u 0 6.072u 0 6.073u 0 6.074u 0 6.075u 0 6.076u 0 6.077u 0 6.078u 0 6.079u 0
+ 6.080u 0 6.081u 0 6.082u 0 6.083u 0 6.084u 0 6.085u 0 6.086u 0 6.087u 0 6.088u 0 6.089u 0
+ 6.090u 0 6.091u 0 6.092u 0 6.093u 0 6.094u 0 6.095u 0 6.096u 0 6.097u 0 6.098u 0 6.099u 0
+ 6.100u 0
+ 11.000u 0 11.001u 0 11.002u 0 11.003u 0 11.004u 0 11.005u 0 11.006u 0 11.007u 0 11.008u 0 11.009u 0
+ 11.010u 0 11.011u 0 11.012u 0 11.013u 0 11.014u 0 11.015u 0 11.016u 0 11.017u 0 11.018u 0 11.019u 0
+ 11.020u 0 11.021u 0 11.022u 0 11.023u 0 11.024u 0 11.025u 0 11.026u 0 11.027u 0 11.028u 0 11.029u 0
+ 11.030u 0 11.031u 0 11.032u 0 11.033u 0 11.034u 0 11.035u 0 11.036u 0 11.037u 0 11.038u 0 11.039u 0
+ 11.040u 0 11.041u 0 11.042u 0 11.043u 0 11.044u 0 11.045u 0 11.046u 0 11.047u 0 11.048u 0 11.049u 0
+ 11.050u 0 11.051u 0 11.052u 0 11.053u 0 11.054u 0 11.055u 0 11.056u 0 11.057u 0 11.058u 0 11.059u 0
+ 11.060u 0 11.061u 0 11.062u 0 11.063u 0 11.064u 0 11.065u 0 11.066u 0 11.067u 0 11.068u 0 11.069u 0
+ 11.070u 0 11.071u 0 11.072u 0 11.073u 0 11.074u 0 11.075u 0 11.076u 0 11.077u 0 11.078u 0 11.079u 0
+ 11.080u 0 11.081u 0 11.082u 0 11.083u 0 11.084u 0 11.085u 0 11.086u 0 11.087u 0 11.088u 0 11.089u 0
+ 11.090u 0 11.091u 0 11.092u 0 11.093u 0 11.094u 0 11.095u 0 11.096u 0 11.097u 0 11.098u 0 11.099u 0
+ 11.100u 0
+ 16.450u 0 16.452u 0 16.454u 0 16.456u 0 16.458u 0 16.460u 0 16.462u 0 16.464u 0 16.466u 0 16.468u 0
+ 16.470u 0 16.472u 0 16.474u 0 16.476u 0 16.478u 0 16.480u 0 16.482u 0 16.484u 0 16.486u 0 16.488u 0
+ 16.490u 0 16.492u 0 16.494u 0 16.496u 0 16.498u 0 16.500u 0 16.502u 0 16.504u 0 16.506u 0 16.508u 0
+ 16.510u 0 16.512u 0 16.514u 0 16.516u 0 16.518u 0 16.520u 0 16.522u 0 16.524u 0 16.526u 0 16.528u 0
+ 16.530u 0 16.532u 0 16.534u 0 16.536u 0 16.538u 0 16.540u 0 16.542u 0 16.544u 0 16.546u 0 16.548u 0
+ 16.550u 0 16.552u 0 16.554u 0 16.556u 0 16.558u 0 16.560u 0 16.562u 0 16.564u 0 16.566u 0 16.568u 0
+ 16.570u 0 16.572u 0 16.574u 0 16.576u 0 16.578u 0 16.580u 0 16.582u 0 16.584u 0 16.586u 0 16.588u 0
+ 16.590u 0 16.592u 0 16.594u 0 16.596u 0 16.598u 0 16.600u 0 16.602u 0 16.604u 0 16.606u 0 16.608u 0
+ 16.610u 0 16.612u 0 16.614u 0 16.616u 0 16.618u 0 16.620u 0 16.622u 0 16.624u 0 16.626u 0 16.628u 0
+ 16.630u 0 16.632u 0 16.634u 0 16.636u 0 16.638u 0 16.640u 0 16.642u 0 16.644u 0 16.646u 0 16.648u 0
+ 16.650u 0 16.652u 0 16.654u 0 16.656u 0 16.658u 0 16.660u 0 16.662u 0 16.664u 0 16.666u 0 16.668u 0
+ 16.670u 0 16.672u 0 16.674u 0 16.676u 0 16.678u 0 16.680u 0 16.682u 0 16.684u 0 16.686u 0 16.688u 0
+ 16.690u 0 16.692u 0 16.694u 0 16.696u 0 16.698u 0 16.700u 0 16.702u 0 16.704u 0 16.706u 0 16.708u 0
+ 16.710u 0 16.712u 0 16.714u 0 16.716u 0 16.718u 0 16.720u 0 16.722u 0 16.724u 0 16.726u 0 16.728u 0
+ 16.730u 0 16.732u 0 16.734u 0 16.736u 0 16.738u 0 16.740u 0 16.742u 0 16.744u 0 16.746u 0 16.748u 0
+ 16.750u 0)
rsteps steps 0 1meg

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

* Power-down state of the tuning loop as the first Newton guess
* With slow transistors at -40 C the replica, the Miller OTA, b, xs, the SC top plate and vcm are
* held only by femtoamperes of leakage in power-down, and Newton from 0 V does not reach them, so
* the first operating point stopped at ss_cold_hv and ss_bcs_cold. A nodeset only guides Newton and
* leaves the operating point where the circuit puts it. The shunt that starts main and hd3 would
* add to the power-down current.
.include benches/idd_start.inc

* Limit the long steps
* At reltol 1e-3 and the default trtol of 7, the run stopped at a clock edge 0.66 us after enable,
* and at trtol 3 where the clocked hold turns the biases off, 6.04 us in.
.options method=gear reltol=1e-3 trtol=1
.control
save vdd#branch vdd ready vcm en clk xdut.hold xdut.bias_en xdut.en_fast
tran 20n 20u

* Average over whole clock periods
meas tran iactive avg vdd#branch from=4u to=6u
meas tran idown avg vdd#branch from=9u to=10u
let active_ua = abs(iactive)*1e6
let powerdown_ua = abs(idown)*1e6
echo "active_ua = $&active_ua"
echo "powerdown_ua = $&powerdown_ua"

* Power-down with the clock stopped
meas tran idown_stopped avg vdd#branch from=19u to=20u
meas tran hold_stopped find v(xdut.hold) at=19u
let stopped_ua = abs(idown_stopped)*1e6
echo "powerdown_stopped_ua = $&stopped_ua"

* Check that the circuit woke
meas tran vcm_v avg v(vcm) from=4u to=6u
meas tran tready when v(ready)=0.6 rise=1

* Time for ready to fall with the clock stopped
* It is taken from en at the pin falling through half supply. A ready that is not high as en
* falls, or still high at the end, prints 1 ms, so the row fails.
let ready_low_ns = 1e6
let ready_ratio = v(ready)/v(vdd)
let en_ratio = v(en)/v(vdd)
meas tran ten_low when en_ratio=0.5 fall=2
meas tran ready_start find ready_ratio at=$&ten_low
meas tran ready_end find ready_ratio at=20u
if ready_start > 0.5
  if ready_end < 0.5
    meas tran tready_low when ready_ratio=0.5 fall=1 from=$&ten_low
    let ready_low_ns = (tready_low - ten_low)*1e9
  end
end
echo "ready_low_ns = $&ready_low_ns"

* Write the logic for both power-downs
set wr_singlescale
set wr_vecnames
wrdata idd_logic.txt v(en) v(clk) v(ready) v(xdut.hold) v(xdut.bias_en) v(xdut.en_fast)
.endc
.end
