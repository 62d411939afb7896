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
* enable edges.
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
+ 11.100u 0)
rsteps steps 0 1meg

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

* Limit the long steps
* At reltol 1e-3 and the default trtol of 7, the run stopped at a clock edge 0.66 us after enable.
.options method=gear reltol=1e-3 trtol=3
.control
save vdd#branch ready vcm xdut.hold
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
.endc
.end
