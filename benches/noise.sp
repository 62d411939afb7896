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
* in lock_start.inc, moved by lock_offset. The reference string starts with the voltages that it
* settles to under the switched load. vcm is given as well. bias_gen is self-biased through vcm,
* and at -40 C Newton finds no operating point between its two states unless vcm is given.
* vc is left to follow vc_int through the ripple filter. With both ends of the filter given,
* the operating point failed at ss, 1.08 V, -40 C with best-case passives.
.include benches/lock_start.inc
.param lock_offset=0
.ic v(xtune.x)={lock_vcm} v(vc_int)={lock_vcm+lock_lift+lock_offset}
+ v(vcm)={lock_vcm} v(xbias.vladder)={lock_vcm+lock_centre}
+ v(vsp)={lock_vcm+lock_centre+lock_top} v(xbias.sp1)={lock_vcm+lock_centre+0.75*lock_top}
+ v(xbias.sp2)={lock_vcm+lock_centre+0.5*lock_top} v(vdp)={lock_vcm+lock_centre+0.25*lock_top}
+ v(vdn)={lock_vcm+lock_centre-0.25*lock_bottom} v(xbias.sn2)={lock_vcm+lock_centre-0.5*lock_bottom}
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
reset

* Lock until settled
* The loop runs in one transient, in steps of one chop period, each from the clock cycle that
* opens it to the same cycle of the next. The drift of a step, the change of the mean of
* vc_int - x over that cycle, goes to zero as the loop settles. The transient stops after the
* first step whose drift is below 0.07 % of corner while the step before it drifted less than
* 0.3 %, or after fourteen steps. The second condition keeps a step at the trough of the loop's
* overshoot, whose drift is near zero while vc is still 0.5 mV off (tt, 4.8 mV from the fit),
* from ending the lock.
set wr_singlescale
set wr_vecnames
let step_end = 4.5u
repeat 13
  stop when time = $&step_end
  let step_end = step_end + 4u
end
set lock_base = 0.25u
set lock_runs = 0
set lock_done = 0
set lock_previous = 100
tran 10n $&step_end
repeat 14
  if $lock_done = 0
    let opening = $lock_base
    let opening_end = opening + 0.25u
    let closing = opening + 4u
    let closing_end = closing + 0.25u
    let lift = v(vc_int) - v(xtune.x)
    let span = v(vsp) - v(vsn)
    meas tran lift_first avg lift from=$&opening to=$&opening_end
    meas tran lift_last avg lift from=$&closing to=$&closing_end
    meas tran vc_mean avg v(vc) from=$&opening_end to=$&closing_end
    meas tran vcm_mean avg v(vcm) from=$&opening_end to=$&closing_end
    meas tran span_mean avg span from=$&opening_end to=$&closing_end

    * Drift as corner error
    * The drift is the net current into x over one chop period (16 clock cycles) times 1/Cint.
    * Against the SC resistor's current, fclk Csc (vsp - vsn), it is the replica's Gm error, and
    * so the corner error. Cint over Csc is 20 pF over 1.606 pF.
    let drift = lift_last - lift_first
    let error_pct = 100 * drift * 20 / (1.606 * 16 * span_mean)
    echo "noise: step $lock_runs from $&lift_first V drifts $&drift V, $&error_pct % of corner"
    if $lock_runs = 0
      set lock_fit_start = "$&lift_first"
    end
    let runs_next = $lock_runs + 1
    if abs(error_pct) < 0.07
      if $lock_previous < 0.3
        set lock_done = 1
      end
    end
    let previous = abs(error_pct)
    set lock_previous = "$&previous"
    if $lock_runs = 13
      set lock_done = 1
    end
    if $lock_done = 0
      set lock_base = "$&closing"
      resume
    end
    set lock_runs = "$&runs_next"
  end
end
wrdata noise_lock.txt v(vc) v(vc_int) v(vcm) v(xtune.x) v(vsp) v(vsn)

* Lock figures
* The residual is the drift of the last step as a corner error, and the figure below is read at
* that step's mean vc.
let lock_residual_pct = abs(error_pct)
let lift_start_error_mv = ($lock_fit_start - lift_first) * 1e3
echo "lock_runs = $lock_runs"
echo "lock_residual_pct = $&lock_residual_pct"
echo "vc_locked = $&vc_mean"
echo "vcm_locked = $&vcm_mean"
echo "lift_start_error_mv = $&lift_start_error_mv"
set vc_held = "$&vc_mean"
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
