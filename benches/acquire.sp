Tuning loop acquisition from an empty hold
.include ip/tuning.sp

* Supply and bias
vdd vdd 0 {vdd}
iref vdd ibias pwl(0 0 0.1u 0 0.102u 10u)
ven enable 0 pwl(0 0 0.1u 0 0.102u {vdd})
xbufen bias_en enable vdd 0 sg13g2_buf_1
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen

* Clock and phases
vclk clksource 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clksource clkpin 1k
xbufclk clk clkpin vdd 0 sg13g2_buf_1
xphase vdd 0 clk ph1 ph1b ph2 ph2b phase_gen

* Chop and hold
* Edges sit 1 ns after a rising clock edge, where the sequencer's flip-flops would move them.
* Chop toggles every eight cycles.
vchop chopsource 0 pulse(0 {vdd} 1n 2n 2n 1998n 4u)
xbufchop chop chopsource vdd 0 sg13g2_buf_1
xinvchop chopb chop vdd 0 sg13g2_inv_1
vhold holdsource 0 dc 0
xbufhold hold holdsource vdd 0 sg13g2_buf_1
xinvhold holdb hold vdd 0 sg13g2_inv_1

* Tuning loop
xtuning vdd 0 vc vc_int vcm vbn vbp vbc vbo vdp vdn vsp vsn ph1 ph1b ph2 ph2b hold holdb chop chopb act actb tuning

* Ladder load on vc
* The gates of the twenty-four-device triode stacks in the eight ladder units, with their wiring in
* the extracted cell, 79.5 fF per unit at the tuned vc and tt.
cladder vc 0 0.64p

* Empty hold
* Zero charge on Cint: the summing node, the integrator output and the filter all start together.
* vcm starts discharged, as at power-on. bias_gen is self-biased through vcm, and at -40 C Newton
* finds no operating point between its two states unless vcm is given.
.ic v(xtuning.x)=0.64 v(vc_int)=0.64 v(vc)=0.64 v(vcm)=0

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0
+ v(xphase.set1b)={vdd} v(xphase.slow1)={vdd} v(xphase.del1b)={vdd}
+ v(xphase.set2b)=0 v(xphase.slow2)=0 v(xphase.del2b)=0 v(xphase.clkb)={vdd}

* Hold floating nodes in the first operating point
* Add 1 TOhm from every node to ground, as main and hd3 do. In power-down the inner nodes of the
* replica's and the spare cell's twenty-four-device stacks are held only by junction leakage, and
* at ss_cold the operating point failed without it.
.options method=gear reltol=1e-3 rshunt=1e12
.control
save vc vc_int vcm xtuning.x vdd vsp vsn xbias.vladder
tran 10n 88u

* Acquisition
* The final value is the mean over one whole chop period (4 us) after the judging time.
meas tran vc_at_80us find v(vc) at=80u
meas tran vc_final avg v(vc) from=84u to=88u
meas tran vc_ripple pp v(vc) from=84u to=88u
meas tran vc_int_ripple pp v(vc_int) from=84u to=88u
let vc_error_pct = abs(vc_at_80us - vc_final)/vc_final*100
let vc_ripple_mv = vc_ripple*1000
let vc_int_ripple_mv = vc_int_ripple*1000
print vc_final vc_error_pct vc_ripple_mv vc_int_ripple_mv

* Locked state for tools/lock_fit.py
let lift = v(vc_int) - v(xtuning.x)
meas tran lock_lift avg lift from=84u to=88u
meas tran lock_vcm avg v(vcm) from=84u to=88u
meas tran lock_vdd avg v(vdd) from=84u to=88u
let centre = v(xbias.vladder) - v(vcm)
let top = v(vsp) - v(xbias.vladder)
let bottom = v(xbias.vladder) - v(vsn)
meas tran lock_centre avg centre from=84u to=88u
meas tran lock_top avg top from=84u to=88u
meas tran lock_bottom avg bottom from=84u to=88u
echo "lock_vc = $&vc_final"
echo "lock_lift = $&lock_lift"
echo "lock_vcm = $&lock_vcm"
echo "lock_centre = $&lock_centre"
echo "lock_top = $&lock_top"
echo "lock_bottom = $&lock_bottom"
echo "lock_vdd = $&lock_vdd"
echo "lock_celsius = $temp"

* Acquisition record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata acquire.txt v(vc) v(vc_int) v(vcm)
.endc
.end
