zamtune third harmonic of the whole circuit

* Supply
vdd vdd 0 {vdd}

* Enable at 1 us, reference current switched with it
venable enable_source 0 pwl(0 0 1u 0 1.002u {vdd})
renable enable_source en 1k
iref vdd ibias pwl(0 0 1u 0 1.002u 10u)

* Clock, 4 MHz with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 10n 2n 2n 123n 250n)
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

* Full-scale tone, 200 mVpp differential at 100 kHz, around the IP's vcm
vtone tone 0 sin(0 0.1 100k)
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

* Start near the lock
* Cint holds the charge that the loop locks to at this supply and temperature, as after a power-down
* with a good hold, so that the tone can be measured from 8 us. The acquisition from an empty hold
* is the acquire bench's.
.include benches/lock_start.inc
.ic v(xdut.xtuning.x)={lock_vcm} v(xdut.vc_int)={lock_vcm+lock_lift} v(xdut.vc)={lock_vcm+lock_lift}

* Keep the time step short while the biases start
* A Newton step that diverges leaves NaN in the solution, and every retry starts from it, because
* the kit's OSDI models take no predictor, so the run stops with "timestep too small". It happens
* most often 20 to 40 ns after the enable edge, as the biases start. Breakpoints every 1 ns hold the
* step short there.
vsteps steps 0 pwl(0 0
+ 1.000u 0 1.001u 0 1.002u 0 1.003u 0 1.004u 0 1.005u 0 1.006u 0 1.007u 0 1.008u 0 1.009u 0
+ 1.010u 0 1.011u 0 1.012u 0 1.013u 0 1.014u 0 1.015u 0 1.016u 0 1.017u 0 1.018u 0 1.019u 0
+ 1.020u 0 1.021u 0 1.022u 0 1.023u 0 1.024u 0 1.025u 0 1.026u 0 1.027u 0 1.028u 0 1.029u 0
+ 1.030u 0 1.031u 0 1.032u 0 1.033u 0 1.034u 0 1.035u 0 1.036u 0 1.037u 0 1.038u 0 1.039u 0
+ 1.040u 0 1.041u 0 1.042u 0 1.043u 0 1.044u 0 1.045u 0 1.046u 0 1.047u 0 1.048u 0 1.049u 0
+ 1.050u 0 1.051u 0 1.052u 0 1.053u 0 1.054u 0 1.055u 0 1.056u 0 1.057u 0 1.058u 0 1.059u 0
+ 1.060u 0 1.061u 0 1.062u 0 1.063u 0 1.064u 0 1.065u 0 1.066u 0 1.067u 0 1.068u 0 1.069u 0
+ 1.070u 0 1.071u 0 1.072u 0 1.073u 0 1.074u 0 1.075u 0 1.076u 0 1.077u 0 1.078u 0 1.079u 0
+ 1.080u 0 1.081u 0 1.082u 0 1.083u 0 1.084u 0 1.085u 0 1.086u 0 1.087u 0 1.088u 0 1.089u 0
+ 1.090u 0 1.091u 0 1.092u 0 1.093u 0 1.094u 0 1.095u 0 1.096u 0 1.097u 0 1.098u 0 1.099u 0
+ 1.100u 0)
rsteps steps 0 1meg

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

* Give the power-down nodes a DC path
* With the biases off, the ladder's nodes are held only by junction leakage, femtoamperes at -40 C,
* and the operating point finds no solution. 1 TOhm to ground moves no figure of this bench.
.options method=gear reltol=1e-3 rshunt=1e12

.control
save inp inn outp outn ready xdut.vc_int xdut.vc

* Restore part of the time-step control
* The XSPICE sequencer makes ngspice lower trtol to 1, which doubles the run time. At the default
* of 7, about one run in three at reltol 1e-3 stopped at the slow bias, en_slow or hold edges (main
* and hd3 at the five corners, extracted gm cell).
set xtrtol=3

* Set the lock start to this run's temperature
alterparam celsius = $temp
reset

tran 10n 18u
meas tran vc_final avg v(xdut.vc) from=8u to=18u
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(inp) v(inn) v(outp) v(outn)
wrdata hd3_vc.txt v(xdut.vc_int) v(xdut.vc)
.endc
.end
