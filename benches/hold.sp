zamtune hold of the tuning loop through 1 ms of power-down

* Timing
* en falls at tfall, and the clock stops 1 us later. make hold-phases moves tfall over one clock
* cycle in eighths; tfall is the phase that held the charge farthest from its locked mean there.
.param tfall=30.04125u
.param tenable=1031u

* Supply
vdd vdd 0 {vdd}

* Enable, power-down and enable again
* The reference current stays on for 1 us after en falls, because the hold is taken on the
* next clock edge, with the biases still running.
venable enable_source 0 pwl(0 0 0.2u 0 0.202u {vdd} {tfall} {vdd} {tfall+2n} 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source en 1k
iref vdd ibias pwl(0 0 0.2u 0 0.202u 10u {tfall+1u} 10u {tfall+1.002u} 0 {tenable} 0 {tenable+2n} 10u)

* Clock, stopped through the power-down
vclocklock clock_lock 0 pulse(0 {vdd} 10n 2n 2n 123n 250n 124)
vclockwake clock_source clock_lock pulse(0 {vdd} {tenable+10n} 2n 2n 123n 250n)
rclock clock_source clk 1k

* Wake count of 8
vcounthigh count_high 0 dc {vdd}
vcountlow count_low 0 dc 0
rcount0 count_low wc0 1k
rcount1 count_low wc1 1k
rcount2 count_low wc2 1k
rcount3 count_high wc3 1k
rcount4 count_low wc4 1k
rcount5 count_low wc5 1k

* Tuning loop with its ladder load
* The ladder is left out, and its twelve-device triode stacks load vc with about 40 fF per unit.
* In power-down vc is cut from vc_int, so the stacks' gate leakage does not reach the held charge.
.subckt ladder vdd vss inp inn outp outn vc vcm vbn vbp vbc
cload vc vss 0.32p
rloadp outp vcm 100k
rloadn outn vcm 100k
.ends ladder
rinp vcm inp 1k
rinn vcm inn 1k
.include ip/tuning.sp
.include ip/zamtune.sp
.include ip/wake_sequencer_cosim.sp
xdut vdd 0 inp inn outp outn vcm ibias clk en wc0 wc1 wc2 wc3 wc4 wc5 ready zamtune
cloadp outp 0 200f
cloadn outn 0 200f
cready ready 0 50f

* Start near the lock
* Cint starts with the charge that the loop settles to at 105 C, the ac deck's fit to its locks at
* the five corners (0.127 V at ff_hot, 0.169 V at tt, 0.211 V at ss_hot). The reference string
* still takes about 20 us to settle under its switched load, and the loop follows it.
.param lift={0.1688 - 0.349*(vdd - 1.2)}
.ic v(xdut.vc_int)={0.64 + lift} v(xdut.xtuning.x)=0.64 v(xdut.vc)={0.64 + lift}

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

.options method=gear reltol=1e-3

.control
save en xdut.hold xdut.act vcm xdut.vc_int xdut.vc xdut.xtuning.x
set xtrtol=7
tran 10n 1035u 0 100n
let tenable = 1031e-6
let held = v(xdut.vc_int) - v(xdut.xtuning.x)
let vc_rel = v(xdut.vc) - v(vcm)

* Locked, eight clock cycles before en falls
meas tran locked_v avg held from=28.01u to=30.01u
meas tran locked_vc avg vc_rel from=28.01u to=30.01u
let locked_mv = locked_v*1000
echo "locked_mv = $&locked_mv"

* Hold taken
meas tran t_hold when v(xdut.hold)=0.6 rise=1 from=29.9u
let t_read = t_hold + 20n
meas tran hold_v find held at=$&t_read
let hold_mv = hold_v*1000
let phase_error_mv = abs(hold_v - locked_v)*1000
echo "hold_mv = $&hold_mv"
echo "phase_error_mv = $&phase_error_mv"

* Biases off
meas tran t_off when v(xdut.act)=0.6 fall=1 from=29.9u
let t_read = t_off + 200n
meas tran off_v find held at=$&t_read
let off_mv = off_v*1000
echo "off_mv = $&off_mv"

* After 1 ms of power-down
let t_read = tenable - 10n
meas tran down_v find held at=$&t_read
meas tran down_x find v(xdut.xtuning.x) at=$&t_read
let down_mv = down_v*1000
let droop_mv = abs(down_v - hold_v)*1000
echo "down_mv = $&down_mv"
echo "floating_x_v = $&down_x"
echo "droop_mv = $&droop_mv"

* Enable, x restored and release
meas tran t_restored when v(xdut.xtuning.x)=v(vcm) cross=1 from=$&tenable
let restored_us = (t_restored - tenable)*1e6
let t_read = t_restored + 10n
meas tran restored_v find held at=$&t_read
let restored_mv = restored_v*1000
echo "restored_us = $&restored_us"
echo "restored_mv = $&restored_mv"
meas tran t_release when v(xdut.hold)=0.6 fall=1 from=$&tenable
let release_us = (t_release - tenable)*1e6
let t_read = t_release - 10n
meas tran release_v find held at=$&t_read
meas tran release_vc find vc_rel at=$&t_read
let release_mv = release_v*1000
let release_error_mv = abs(release_v - locked_v)*1000
let vc_error_mv = abs(release_vc - locked_vc)*1000
echo "release_us = $&release_us"
echo "release_mv = $&release_mv"
echo "release_error_mv = $&release_error_mv"
echo "vc_error_mv = $&vc_error_mv"

set wr_singlescale
set wr_vecnames
wrdata hold.txt v(en) v(xdut.hold) v(xdut.act) v(vcm) v(xdut.vc_int) v(xdut.vc) v(xdut.xtuning.x)
.endc
.end
