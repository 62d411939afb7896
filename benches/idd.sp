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

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

.options method=gear reltol=1e-4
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
