Tuning integrator loop margin

* Supply and bias
vdd vdd 0 {vdd}
iref vdd ibias dc 10u
ven enable 0 {vdd}
xbufen bias_en enable vdd 0 sg13g2_buf_1
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen

* Static controls
* The SC resistor is held in its transfer phase, which puts Csc on x and gives the lowest feedback factor.
vlow low 0 0
vhigh high 0 {vdd}
xbufph1 ph1 low vdd 0 sg13g2_buf_1
xbufph1b ph1b high vdd 0 sg13g2_buf_1
xbufph2 ph2 high vdd 0 sg13g2_buf_1
xbufph2b ph2b low vdd 0 sg13g2_buf_1
xbufhold hold low vdd 0 sg13g2_buf_1
xbufholdb holdb high vdd 0 sg13g2_buf_1

* Summing node and its loads
* The replica input is shorted, so the servo only has leakage to supply.
xreplica vdd 0 vcm vcm routp routn vc vcm vbn vbp vbc gm_cell
xchopn xs high routn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xchopp xs low routn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchopbn b high routp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xchopbp b low routp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb b 0 cap_cmim w=37.18u l=37.18u
xsc vdd 0 vsp vsn vcm xs ph1 ph1b ph2 ph2b sc_resistor
xhold vdd 0 x xs vcm hold holdb act actb hold_switch

* Integrator with the loop broken at its output
xota vdd 0 vcm x out vbo act actb miller_ota
vbreak out load dc 0 ac 0
ibreak 0 load dc 0 ac 0
xcint x load cap_cmim w=115.4u l=115.4u
xcintb load 0 cparasitic c=2p
xrf1 load rf1 0 rppd w=0.5u l=153.8u
xrf2 rf1 rf2 0 rppd w=0.5u l=153.8u
xrf3 rf2 rf3 0 rppd w=0.5u l=153.8u
xrf4 rf3 vc 0 rppd w=0.5u l=153.8u
xcf vc 0 cap_cmim w=57.68u l=57.68u

* Operating point servo
* x has no DC path, so a bench transconductor fed through a 0.16 uHz low-pass sets the output
* level and plays no part in the AC runs.
.param upper=0
vtarget target 0 {0.55 + upper*(vdd - 0.65)}
rservo load servo 1meg
cservo servo 0 1
gservo 0 x servo target 10u

.control
save out load x vc vcm vbreak#branch
* Low end of the control range
op
print v(load) v(x) v(vcm)
alter vbreak ac=1
ac dec 40 1k 1g
let tv = -v(out)/v(load)
alter vbreak ac=0
alter ibreak ac=1
ac dec 40 1k 1g
let idrive = -i(vbreak)
let ti = idrive/(1 - idrive)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac fc_low when loopdb=0
meas ac phase_low find loopdeg when loopdb=0
let pm_low_deg = 180 + phase_low
let pm_low_deg = pm_low_deg - 360 * floor((pm_low_deg + 180) / 360)

* High end of the control range
alterparam upper=1
reset
op
print v(load) v(x) v(vcm)
alter vbreak ac=1
ac dec 40 1k 1g
let tv = -v(out)/v(load)
alter vbreak ac=0
alter ibreak ac=1
ac dec 40 1k 1g
let idrive = -i(vbreak)
let ti = idrive/(1 - idrive)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac fc_high when loopdb=0
meas ac phase_high find loopdeg when loopdb=0
let pm_high_deg = 180 + phase_high
let pm_high_deg = pm_high_deg - 360 * floor((pm_high_deg + 180) / 360)

* Report
* Each margin is wrapped into -180 to 180 degrees, so a loop whose phase has turned past
* -360 degrees at the crossover reads as unstable.
let fc_low_mhz = ac2.fc_low/1e6
let fc_high_mhz = fc_high/1e6
let pm_low_deg = ac2.pm_low_deg
let pm_deg = pm_low_deg
if pm_high_deg < pm_low_deg
  let pm_deg = pm_high_deg
end
print fc_low_mhz fc_high_mhz
print pm_low_deg pm_high_deg pm_deg
.endc
.end
