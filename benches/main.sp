zamtune whole circuit from enable with an empty hold

* Supply
vdd vdd 0 {vdd}

* Enable at 1 us, reference current switched with it
* Each logic input has 1 kOhm of source and 1 pF of pin.
venable enable_source 0 pwl(0 0 1u 0 1.002u {vdd})
renable enable_source en 1k
cenable en 0 1p
iref vdd ibias pwl(0 0 1u 0 1.002u 10u)

* Clock, 4 MHz with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 10n 2n 2n 123n 250n)
rclock clock_source clk 1k
cclock clk 0 1p

* Wake count of 8
vcounthigh count_high 0 dc {vdd}
vcountlow count_low 0 dc 0
rcount0 count_low wc0 1k
rcount1 count_low wc1 1k
rcount2 count_low wc2 1k
rcount3 count_high wc3 1k
rcount4 count_low wc4 1k
rcount5 count_low wc5 1k

* Three tones of 80, 60 and 60 mVpp differential, 200 mVpp in sum, around the IP's vcm
* The 1 MHz tone sits at the corner, where the gain moves about 0.26 dB for 1% of corner.
vtonelow tone_low 0 sin(0 0.04 200k)
vtonecorner tone_corner tone_low sin(0 0.03 1meg)
vtonehigh tone tone_corner sin(0 0.03 3.2meg)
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

* Empty hold: no charge on Cint
.ic v(xdut.vc_int)=0.6 v(xdut.xtuning.x)=0.6 v(xdut.vc)=0.6

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

* Give the power-down nodes a DC path
* With the biases off, the ladder's nodes are held only by junction leakage, femtoamperes at -40 C,
* and the operating point finds no solution. 1 TOhm to ground moves no figure of this bench.
* Run at reltol 1e-4
* At 1e-3 the step at the enable edge fell to 2.5e-20 s at some corners and tone amplitudes, with
* no node named.
.options method=gear reltol=1e-4 rshunt=1e12

.control
save inp inn outp outn ready xdut.hold xdut.chop xdut.vc_int xdut.vc
set xtrtol=7
tran 10n 33u 0 20n
meas tran vc_final avg v(xdut.vc) from=23u to=33u
set wr_singlescale
set wr_vecnames
wrdata main.txt v(inp) v(inn) v(outp) v(outn)
wrdata main_vc.txt v(xdut.vc_int) v(xdut.vc)
wrdata main_logic.txt v(ready) v(xdut.hold) v(xdut.chop)
.endc
.end
