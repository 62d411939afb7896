zamtune whole circuit from enable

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
edrivep drivep cmref tone 0 0.5
edriven driven cmref tone 0 -0.5
rinp drivep inp 1k
rinn driven inn 1k

* Input common mode against vcm
* make input-cm moves it to measure the passband gain across the input common-mode range.
.param cm_offset=0
vcmoffset cmref vcm dc {cm_offset}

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
* with a good hold. The acquisition from an empty hold is the acquire bench's. The release still
* pulls vc about 7 mV low, and vc is back within 1 mV of its lock about 15 us after enable (tt,
* extracted gm cell), so the tones are measured from 16 to 26 us.
.include benches/lock_start.inc
.ic v(xdut.xtuning.x)={lock_vcm} v(xdut.vc_int)={lock_vcm+lock_lift} v(xdut.vc)={lock_vcm+lock_lift}

* Keep the time step short while the biases start
* A Newton step that diverges leaves NaN in the solution, and every retry starts from it, because
* the kit's OSDI models take no predictor, so the run stops with "timestep too small". It happens
* most often 20 to 40 ns after the enable edge, as the biases start. Breakpoints every 1 ns hold the
* step short there. The same stop came at the release, 3.298 us, in main at ss_cold from the fitted
* start, and breakpoints every 1 ns from 3.2 to 3.4 us, round the clock edge at 3.26 us that
* releases the hold, carried that run through (a copy of the deck).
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
+ 1.100u 0
+ 3.200u 0 3.201u 0 3.202u 0 3.203u 0 3.204u 0 3.205u 0 3.206u 0 3.207u 0 3.208u 0 3.209u 0
+ 3.210u 0 3.211u 0 3.212u 0 3.213u 0 3.214u 0 3.215u 0 3.216u 0 3.217u 0 3.218u 0 3.219u 0
+ 3.220u 0 3.221u 0 3.222u 0 3.223u 0 3.224u 0 3.225u 0 3.226u 0 3.227u 0 3.228u 0 3.229u 0
+ 3.230u 0 3.231u 0 3.232u 0 3.233u 0 3.234u 0 3.235u 0 3.236u 0 3.237u 0 3.238u 0 3.239u 0
+ 3.240u 0 3.241u 0 3.242u 0 3.243u 0 3.244u 0 3.245u 0 3.246u 0 3.247u 0 3.248u 0 3.249u 0
+ 3.250u 0 3.251u 0 3.252u 0 3.253u 0 3.254u 0 3.255u 0 3.256u 0 3.257u 0 3.258u 0 3.259u 0
+ 3.260u 0 3.261u 0 3.262u 0 3.263u 0 3.264u 0 3.265u 0 3.266u 0 3.267u 0 3.268u 0 3.269u 0
+ 3.270u 0 3.271u 0 3.272u 0 3.273u 0 3.274u 0 3.275u 0 3.276u 0 3.277u 0 3.278u 0 3.279u 0
+ 3.280u 0 3.281u 0 3.282u 0 3.283u 0 3.284u 0 3.285u 0 3.286u 0 3.287u 0 3.288u 0 3.289u 0
+ 3.290u 0 3.291u 0 3.292u 0 3.293u 0 3.294u 0 3.295u 0 3.296u 0 3.297u 0 3.298u 0 3.299u 0
+ 3.300u 0 3.301u 0 3.302u 0 3.303u 0 3.304u 0 3.305u 0 3.306u 0 3.307u 0 3.308u 0 3.309u 0
+ 3.310u 0 3.311u 0 3.312u 0 3.313u 0 3.314u 0 3.315u 0 3.316u 0 3.317u 0 3.318u 0 3.319u 0
+ 3.320u 0 3.321u 0 3.322u 0 3.323u 0 3.324u 0 3.325u 0 3.326u 0 3.327u 0 3.328u 0 3.329u 0
+ 3.330u 0 3.331u 0 3.332u 0 3.333u 0 3.334u 0 3.335u 0 3.336u 0 3.337u 0 3.338u 0 3.339u 0
+ 3.340u 0 3.341u 0 3.342u 0 3.343u 0 3.344u 0 3.345u 0 3.346u 0 3.347u 0 3.348u 0 3.349u 0
+ 3.350u 0 3.351u 0 3.352u 0 3.353u 0 3.354u 0 3.355u 0 3.356u 0 3.357u 0 3.358u 0 3.359u 0
+ 3.360u 0 3.361u 0 3.362u 0 3.363u 0 3.364u 0 3.365u 0 3.366u 0 3.367u 0 3.368u 0 3.369u 0
+ 3.370u 0 3.371u 0 3.372u 0 3.373u 0 3.374u 0 3.375u 0 3.376u 0 3.377u 0 3.378u 0 3.379u 0
+ 3.380u 0 3.381u 0 3.382u 0 3.383u 0 3.384u 0 3.385u 0 3.386u 0 3.387u 0 3.388u 0 3.389u 0
+ 3.390u 0 3.391u 0 3.392u 0 3.393u 0 3.394u 0 3.395u 0 3.396u 0 3.397u 0 3.398u 0 3.399u 0
+ 3.400u 0)
rsteps steps 0 1meg

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

* Give the power-down nodes a DC path
* With the biases off, the ladder's nodes are held only by junction leakage, femtoamperes at -40 C,
* and the operating point finds no solution. With 1 TOhm to ground the main deck at ss_cold
* stopped in its first operating point from 7 of 14 starts within 5 mV of two fitted charges; with
* 100 GOhm it started from all 12 tried (start-only copies of the deck). 100 GOhm moves no figure
* of this bench: it draws at most 9 pA from a node at 0.9 V, against the SC resistor's 1.3 uA into
* x (7 ppm of Gm) and the ladder nodes' 3 MOhm. The hold and wake decks, whose 1 ms power-down it
* would discharge, keep no shunt.
.options method=gear reltol=1e-3 rshunt=1e11

.control
save inp inn outp outn ready xdut.hold xdut.chop xdut.vc_int xdut.vc xdut.xtuning.x xdut.vsp xdut.vsn

* Restore part of the time-step control
* The XSPICE sequencer makes ngspice lower trtol to 1, which doubles the run time. At the default
* of 7, about one run in three at reltol 1e-3 stopped at the slow bias, en_slow or hold edges (main
* and hd3 at the five corners, extracted gm cell).
set xtrtol=3

* Set the lock start to this run's temperature
alterparam celsius = $temp
reset

tran 10n 26u 0 20n
meas tran vc_final avg v(xdut.vc) from=16u to=26u

* Residual of the lock
* The change of the mean of vc_int - x between the last two chop periods is the net current into x
* times 4 us over Cint. Against the SC resistor's current, fclk Csc (vsp - vsn), it is the replica's
* Gm error, and so the corner error. Cint over Csc is 20 pF over 1.606 pF, and 4 us is 16 clock cycles.
let lift = v(xdut.vc_int) - v(xdut.xtuning.x)
let span = v(xdut.vsp) - v(xdut.vsn)
meas tran lift_early avg lift from=18u to=22u
meas tran lift_late avg lift from=22u to=26u
meas tran span_mean avg span from=22u to=26u
let lock_residual_pct = 100 * abs(lift_late - lift_early) * 20 / (1.606 * 16 * span_mean)
echo "lock_residual_pct = $&lock_residual_pct"
set wr_singlescale
set wr_vecnames
wrdata main.txt v(inp) v(inn) v(outp) v(outn)
wrdata main_vc.txt v(xdut.vc_int) v(xdut.vc) v(xdut.xtuning.x)
wrdata main_logic.txt v(ready) v(xdut.hold) v(xdut.chop)
.endc
.end
