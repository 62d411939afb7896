zamtune tuning loop locked until settled

* The tuning loop and its biases, without the ladder
* tools/tuned_bench.py runs this deck first, and passes the locked vc to the ac, noise and hd3 decks.
.include benches/tuning_loop.inc

* The ladder's load on the bias nets
* The ladder draws no DC from them (gates only), so the settled lock does not depend on these. They
* keep the nets' response to the SC resistor's packets: an ac analysis of the ladder alone with the
* extracted gm cell at tt and the locked biases gave 13.2 pF on vcm, 13.0 pF on vbn, 15.3 pF on vbp
* and 2.4 pF on vbc at 1 MHz. The ladder's vc comes from its own source in the benches after this one.
cladvcm vcm 0 13.2p
cladvbn vbn 0 13.0p
cladvbp vbp 0 15.3p
cladvbc vbc 0 2.4p

* Lock start
* Cint starts with the charge that the loop settles to at this supply and temperature, from the fit
* in tuned_start.inc (make tuned-fit), moved by lock_offset. x starts at its settled mean, the locked
* vc less that charge, which lies about 1.5 mV under vcm by the integrator's offset. With x at vcm,
* vc started 1.5 mV high, and its recovery through the ripple filter drew the lock 0.2 to 0.4 % off
* in its second step (ac at the five corners from a start fitted to their own locks). The reference
* string starts with the voltages that it settles to under the switched load. vcm is given as well.
* bias_gen is self-biased through vcm, and at -40 C Newton finds no operating point between its two
* states unless vcm is given. vc is left to follow vc_int through the ripple filter. With both ends
* of the filter given, the operating point failed at ss, 1.08 V, -40 C with best-case passives.
.include benches/tuned_start.inc
.param lock_offset=0
.ic v(xtune.x)={lock_vc-lock_lift} v(vc_int)={lock_vc+lock_offset}
+ v(vcm)={lock_vcm} v(xbias.vladder)={lock_vcm+lock_centre}
+ v(vsp)={lock_vcm+lock_centre+lock_top} v(xbias.sp1)={lock_vcm+lock_centre+0.75*lock_top}
+ v(xbias.sp2)={lock_vcm+lock_centre+0.5*lock_top} v(vdp)={lock_vcm+lock_centre+0.25*lock_top}
+ v(vdn)={lock_vcm+lock_centre-0.25*lock_bottom} v(xbias.sn2)={lock_vcm+lock_centre-0.5*lock_bottom}
+ v(xbias.sn1)={lock_vcm+lock_centre-0.75*lock_bottom} v(vsn)={lock_vcm+lock_centre-lock_bottom}

.control
save vc vc_int vcm vsp vsn xtune.x xbias.vladder vdd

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
    echo "lock: step $lock_runs from $&lift_first V drifts $&drift V, $&error_pct % of corner"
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
wrdata lock.txt v(vc) v(vc_int) v(vcm) v(xtune.x) v(vsp) v(vsn)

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

* Locked state, in the figures that tools/lock_fit.py reads from a run folder
* Means over the last step, which is one whole chop period.
let centre = v(xbias.vladder) - v(vcm)
let top = v(vsp) - v(xbias.vladder)
let bottom = v(xbias.vladder) - v(vsn)
meas tran lock_lift avg lift from=$&opening_end to=$&closing_end
meas tran lock_vdd avg v(vdd) from=$&opening_end to=$&closing_end
meas tran lock_centre avg centre from=$&opening_end to=$&closing_end
meas tran lock_top avg top from=$&opening_end to=$&closing_end
meas tran lock_bottom avg bottom from=$&opening_end to=$&closing_end
echo "lock_vc = $&vc_mean"
echo "lock_lift = $&lock_lift"
echo "lock_vcm = $&vcm_mean"
echo "lock_centre = $&lock_centre"
echo "lock_top = $&lock_top"
echo "lock_bottom = $&lock_bottom"
echo "lock_vdd = $&lock_vdd"
echo "lock_celsius = $temp"

* Operating point at rest
* The benches after this one take their operating point with the SC resistor at rest, which moves vcm.
* The ladder's Gm follows vc - vcm, so its vc is moved with vcm: vladder_rest is the locked vc plus the
* change of vcm. The ladder draws no DC from vcm, so vcm at rest is the same with it as without it.
echo "lock: operating point at rest"
reset
op
let vcm_rest = v(vcm)
let vladder_rest = $vc_held + vcm_rest - $vcm_held
echo "vcm_at_rest = $&vcm_rest"
echo "vladder_rest = $&vladder_rest"
.endc
.end
