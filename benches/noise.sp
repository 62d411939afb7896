zamtune output noise after a lock

* Supply and bench references
vdd vdd 0 {vdd}
iref vdd ibias dc 10u
venable enable_src 0 dc {vdd}
xbufen bias_en enable_src vdd 0 sg13g2_buf_1
vhold hold_src 0 dc 0
xbufhold hold hold_src vdd 0 sg13g2_buf_1
xinvhold holdb hold_src vdd 0 sg13g2_inv_1

* Clock and chopper, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_src clk_in 1k
xbufclk clk clk_in vdd 0 sg13g2_buf_1
vchop chop_src 0 pulse(0 {vdd} 10n 2n 2n 1998n 4u)
xbufchop chop chop_src vdd 0 sg13g2_buf_1
xinvchop chopb chop_src vdd 0 sg13g2_inv_1

* Tuning loop and biases
.include ip/tuning.sp
.include ip/ladder.sp
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen
xphase vdd 0 clk ph1 ph1b ph2 ph2b phase_gen
xtune vdd 0 vc vc_int vcm vbn vbp vbc vbo vdp vdn vsp vsn ph1 ph1b ph2 ph2b hold holdb chop chopb act actb tuning

* Ladder under test, vc held at the value found
vsig sig 0 dc 0 ac 1
esigp drvp vcm sig 0 0.5
esign drvn vcm sig 0 -0.5
rinp drvp inp 1k
rinn drvn inn 1k
xladder vdd 0 inp inn outp outn vladder vcm vbn vbp vbc ladder
vladder vladder 0 dc {vladder}
cloadp outp 0 200f
cloadn outn 0 200f

.param vladder=0.8

* Lock start
* Cint starts with the charge that the loop settles to at this supply and temperature, from the fit
* in lock_start.inc. The reference string starts with the voltages that it settles to under the switched load.
* The loop then settles within a few microseconds instead of slewing from an empty hold.
* vcm is given as well. bias_gen is self-biased through vcm, and at -40 C Newton finds no operating
* point between its two states unless vcm is given.
.include benches/lock_start.inc
.ic v(xtune.x)={lock_vcm} v(vc_int)={lock_vcm+lock_lift} v(vc)={lock_vcm+lock_lift} v(vcm)={lock_vcm}
+ v(xbias.vladder)={lock_vcm+lock_centre}
+ v(vsp)={lock_vcm+lock_centre+lock_top} v(xbias.sp1)={lock_vcm+lock_centre+0.75*lock_top} v(xbias.sp2)={lock_vcm+lock_centre+0.5*lock_top}
+ v(vdp)={lock_vcm+lock_centre+0.25*lock_top} v(vdn)={lock_vcm+lock_centre-0.25*lock_bottom} v(xbias.sn2)={lock_vcm+lock_centre-0.5*lock_bottom}
+ v(xbias.sn1)={lock_vcm+lock_centre-0.75*lock_bottom} v(vsn)={lock_vcm+lock_centre-lock_bottom}

* Clock phases start low
* The two legs of phase_gen wait for each other, and Newton finds no operating point through
* that loop at the cold corners. Every run starts with clk low, so its state is given here.
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0
+ v(xphase.set1b)={vdd} v(xphase.slow1)={vdd} v(xphase.del1b)={vdd}
+ v(xphase.set2b)=0 v(xphase.slow2)=0 v(xphase.del2b)=0 v(xphase.clkb)={vdd}

.options method=gear reltol=1e-3

.control
save vc vc_int vcm vsp vsn xtune.x

* Set the lock start to this run's temperature
alterparam celsius = $temp

* Lock the tuning loop
echo "noise: locking the tuning loop"
reset
tran 10n 6u
meas tran vc_locked avg v(vc) from=2u to=6u
meas tran vcm_mean avg v(vcm) from=2u to=6u
echo "vc_locked = $&vc_locked"
echo "vcm_locked = $&vcm_mean"

* Compare the lock found with the fitted start
let lift = v(vc_int) - v(xtune.x)
meas tran lift_locked avg lift from=2u to=6u
let lift_start_error_mv = (lift[0] - lift_locked) * 1e3
echo "lift_start_error_mv = $&lift_start_error_mv"
set vc_held = "$&vc_locked"
set vcm_held = "$&vcm_mean"

* Find the operating point's vcm
* The SC resistor is at rest in the operating point of a small-signal analysis, which moves vcm.
* The ladder's Gm follows vc - vcm, so vc is moved with it.
echo "noise: operating point at the locked vc"
alterparam vladder = $vc_held
reset
op
let vcm_rest = v(vcm)
let vladder_rest = $vc_held + vcm_rest - $vcm_held
echo "vcm_at_rest = $&vcm_rest"

* Integrate the ladder's output noise at the locked vc
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise with the clocked tuning loop at rest.
echo "noise: ladder output noise"
alterparam vladder = $&vladder_rest
reset
noise v(outp,outn) vsig dec 20 1k 10meg
* The integrated noise is the current plot after the analysis; its number follows the plots before it.
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
