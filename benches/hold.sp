zamtune hold of the tuning loop through 1 ms of power-down

* Timing
* en falls at tfall, and the clock stops 1 us later. make hold-phases moves tfall over one clock
* cycle in eighths; tfall is the phase that held the charge farthest from its locked mean there.
.param tfall=30.04125u
.param tenable=1031u
.param ton=20.2u

* Supply
vdd vdd 0 {vdd}

* Enable, power-down and enable again
* The lock starts at ton from the preset state below, and the circuit idles in power-down
* before it. The reference current stays on for 1 us after en falls, because the hold is taken
* on the next clock edge, with the biases still running.
venable enable_source 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {tfall} {vdd} {tfall+2n} 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source en 1k
iref vdd ibias pwl(0 0 {ton} 0 {ton+2n} 10u {tfall+1u} 10u {tfall+1.002u} 0 {tenable} 0 {tenable+2n} 10u)

* Clock, stopped through the power-down
* It starts 80 periods later than at t = 0, so en falls at the same clock and chop phase.
vclocklock clock_lock 0 pulse(0 {vdd} {ton-190n} 2n 2n 123n 250n 44)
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

* Preset the locked state
* The lock takes 20 us from an empty string and an estimated charge, and most of the run time
* went there. Ideal switches hold Cint's charge, x, vcm and the string ends at the values that
* 24 us locks settled to at 105 C (tt, ss_hot and ff_hot, fitted in vdd) through the idle
* power-down and the bias start-up, and let go 0.7 us before the hold is released. The charge
* is preset 2 mV under the lock, because the release of the hold lifts it by about that much.
.param shift={vdd - 1.2}
.param vcm_lock={0.64722 + 0.10517*shift - 0.1146*shift*shift}
.param x_lock={vcm_lock - 0.379m + 2.71m*shift}
.param held_lock={0.17181 - 0.36767*shift - 0.2933*shift*shift}
.param top_lock={vcm_lock + 95.19m + 81.89m*shift - 60.4m*shift*shift}
.param bottom_lock={vcm_lock - 108.88m - 16.98m*shift - 22.0m*shift*shift}
vpreset preset 0 pwl(0 1 {ton+1.5u} 1 {ton+1.502u} 0)
vpresetcm preset_cm 0 {vcm_lock}
vpresetx preset_x 0 {x_lock}
vpresetint preset_int 0 {x_lock + held_lock}
vpresettop preset_top 0 {top_lock}
vpresetbottom preset_bottom 0 {bottom_lock}
spresetcm preset_cm vcm preset 0 preset_switch
spresetx preset_x xdut.xtuning.x preset 0 preset_switch
spresetint preset_int xdut.vc_int preset 0 preset_switch
spresetvc preset_int xdut.vc preset 0 preset_switch
spresettop preset_top xdut.vsp preset 0 preset_switch
spresetbottom preset_bottom xdut.vsn preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

.options method=gear reltol=1e-3

.control
save en xdut.hold xdut.act vcm xdut.vc_int xdut.vc xdut.xtuning.x
set xtrtol=7
tran 10n 1035u 0 5u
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
