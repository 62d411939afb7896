zamtune ac response after a lock

* Supply and bench references
* The references start from power-down in the lock and are on in the small-signal analyses.
vdd vdd 0 {vdd}
iref vdd ibias pwl(0 {started*10u} 0.1u {started*10u} 0.102u 10u)
venable enable_src 0 pwl(0 {started*vdd} 0.1u {started*vdd} 0.102u {vdd})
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

.param vladder=0.8 started=0

* Empty hold: no charge on Cint
.ic v(vc_int)=0.64 v(xtune.x)=0.64 v(vc)=0.64
.options method=gear reltol=1e-4


.control
save vc vc_int vcm vdp vdn

* Lock the tuning loop
tran 10n 25u
meas tran vc_locked avg v(vc) from=20u to=25u
meas tran vc_ripple pp v(vc) from=20u to=25u
meas tran vcm_mean avg v(vcm) from=20u to=25u
echo "vc_locked = $&vc_locked"
echo "vcm_locked = $&vcm_mean"
set vc_held = "$&vc_locked"
set vcm_held = "$&vcm_mean"

* Find the operating point's vcm
* The SC resistor is at rest in the operating point of a small-signal analysis, which moves vcm.
* The ladder's Gm follows vc - vcm, so vc is moved with it.
alterparam vladder = $vc_held
alterparam started = 1
reset
op
let vcm_rest = v(vcm)
let vladder_rest = $vc_held + vcm_rest - $vcm_held
echo "vcm_at_rest = $&vcm_rest"

* Measure the ladder at the locked vc
alterparam vladder = $&vladder_rest
reset
ac dec 40 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
