zamtune wake-up after 1 ms of power-down

* Supply
vdd vdd 0 {vdd}

* Lock from enable, power down at 35 us for 1 ms, enable again at 1035 us
venable enable_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 35u {vdd} 35.002u 0 1035u 0 1035.002u {vdd})
renable enable_source en 1k
iref vdd ibias pwl(0 0 0.5u 0 0.502u 10u 35u 10u 35.002u 0 1035u 0 1035.002u 10u)

* Clock, stopped through the power-down to keep the run short
vclocklock clock_lock 0 pulse(0 {vdd} 10n 2n 2n 123n 250n 140)
vclockwake clock_source clock_lock pulse(0 {vdd} 1035.01u 2n 2n 123n 250n)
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

* 500 kHz tone, 100 mVpp differential, around the IP's vcm
vtone tone 0 sin(0 0.05 500k)
edrivep drivep vcm tone 0 0.5
edriven driven vcm tone 0 -0.5
rinp drivep inp 1k
rinn driven inn 1k

* Whole circuit
.include ip/ladder.sp
.include ip/tuning.sp
.include ip/zamtune.sp
.include ip/wake_sequencer_cosim.sp
xdut vdd 0 inp inn outp outn vcm ibias clk en wc0 wc1 wc2 wc3 wc4 wc5 ready zamtune
cloadp outp 0 200f
cloadn outn 0 200f
cready ready 0 50f

* Spare cell pair for Gm against vc, biased like bias_gen's references
* Two cells with opposite 20 mV inputs cancel the common-mode and offset currents.
.param vspare=0.8 ispare=0
ispn vdd sparevbn {ispare*2.5u}
xspn sparevbn sparevbn 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
ispp sparevbp 0 {ispare*2.5u}
xspp sparevbp sparevbp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
ispc sparevbc 0 {ispare*1.25u}
xspc sparevbc sparevbc vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.425p ad=0.425p ps=3.18u pd=3.18u
vsparecm sparecm 0 dc 0.64
vsparehigh sparehigh 0 dc 0.65
vsparelow sparelow 0 dc 0.63
vsparevc sparevc 0 dc {vspare}
xsparepos vdd 0 sparehigh sparelow sposp sposn sparevc sparecm sparevbn sparevbp sparevbc gm_cell
xspareneg vdd 0 sparelow sparehigh snegp snegn sparevc sparecm sparevbn sparevbp sparevbc gm_cell
vsposp sposp sparecm dc 0
vsposn sposn sparecm dc 0
vsnegp snegp sparecm dc 0
vsnegn snegn sparecm dc 0

* Empty hold before the first lock
.ic v(xdut.vc_int)=0.64 v(xdut.xtuning.x)=0.64 v(xdut.vc)=0.64
.options method=gear reltol=1e-4

.control
save inp inn outp outn xdut.vc_int xdut.vc xdut.hold vcm vsposp#branch vsposn#branch vsnegp#branch vsnegn#branch
set xtrtol=7
tran 10n 1075u 0 200n

* Held value across the power-down
meas tran vc_locked avg v(xdut.vc_int) from=33u to=35u
meas tran vc_woken avg v(xdut.vc_int) from=1035.5u to=1036.5u
let droop_mv = abs(vc_woken - vc_locked) * 1000
echo "droop_mv = $&droop_mv"

* Step at the hold release, cycle means on either side
meas tran release when v(xdut.hold)=0.6 fall=1 from=1035u
let before_start = release - 250n
let after_stop = release + 500n
let after_start = release + 250n
meas tran vc_before avg v(xdut.vc_int) from=$&before_start to=$&release
meas tran vc_after avg v(xdut.vc_int) from=$&after_start to=$&after_stop
let vc_step_mv = abs(vc_after - vc_before) * 1000
echo "vc_step_mv = $&vc_step_mv"

* Control voltage 10 us after enable and settled, relative to vcm
meas tran vc_early avg v(xdut.vc) from=1044.75u to=1045u
meas tran vcm_early avg v(vcm) from=1044.75u to=1045u
meas tran vc_settled avg v(xdut.vc) from=1070u to=1075u
meas tran vcm_settled avg v(vcm) from=1070u to=1075u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(inp) v(inn) v(outp) v(outn)

* Corner error from the spare pair's Gm at both control voltages
let spare_early = vc_early - vcm_early + 0.64
let spare_settled = vc_settled - vcm_settled + 0.64
set spare_settled = "$&spare_settled"
alterparam ispare = 1
alterparam vspare = $&spare_early
reset
op
let gm_early = abs(vsnegp#branch - vsposp#branch + vsposn#branch - vsnegn#branch) / 0.08
set gm_early = "$&gm_early"
alterparam vspare = $spare_settled
reset
op
let gm_settled = abs(vsnegp#branch - vsposp#branch + vsposn#branch - vsnegn#branch) / 0.08
let corner_error_pct = abs($gm_early / gm_settled - 1) * 100
echo "corner_error_pct = $&corner_error_pct"
.endc
.end
