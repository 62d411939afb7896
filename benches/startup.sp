* gm cell common-mode start-up

* Supply and references
vsup vdd 0 {vdd}
vcmref vcm 0 0.64
vctl vc 0 0.77

* Bias currents switched on at 0.5 us into the references built as in bias_gen
ibn vdd vbn pulse(0 5u 0.5u 2n 2n 1 2)
xrefn vbn vbn 0 0 sg13_lv_nmos w=5u l=4u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibp vbp 0 pulse(0 5u 0.5u 2n 2n 1 2)
xrefp vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibc vbc 0 pulse(0 2.5u 0.5u 2n 2n 1 2)
xrefc vbc vbc vdd vdd sg13_lv_pmos w=1.25u l=4u m=2 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Inputs at vcm through 1 kOhm per side
rinp vcm inp 1k
rinn vcm inn 1k

* Cell starting from vdd, loaded like ladder node 3 and its next stage
xhigh vdd 0 inp inn hp hn vc vcm vbn vbp vbc gm_cell
xca hp hn cap_cmim w=32.156u l=32.156u
xcb hn hp cap_cmim w=32.156u l=32.156u
xba hn 0 cparasitic c=155.6f
xbb hp 0 cparasitic c=155.6f
chp hp 0 200f
chn hn 0 200f
xnexthigh vdd 0 hp hn nhp nhn vc vcm vbn vbp vbc gm_cell
cnhp nhp 0 1p
cnhn nhn 0 1p

* Cell starting from vss, with the same load
xlow vdd 0 inp inn lp ln vc vcm vbn vbp vbc gm_cell
xcc lp ln cap_cmim w=32.156u l=32.156u
xcd ln lp cap_cmim w=32.156u l=32.156u
xbc ln 0 cparasitic c=155.6f
xbd lp 0 cparasitic c=155.6f
clp lp 0 200f
cln ln 0 200f
xnextlow vdd 0 lp ln nlp nln vc vcm vbn vbp vbc gm_cell
cnlp nlp 0 1p
cnln nln 0 1p

.ic v(hp)={vdd} v(hn)={vdd} v(lp)=0 v(ln)=0

.control
save hp hn lp ln
echo "startup: biases switch on at 0.5 us"
tran 5n 10u
let cmhigh = (v(hp) + v(hn)) / 2
let cmlow = (v(lp) + v(ln)) / 2
let finalhigh = cmhigh[length(cmhigh) - 1]
let finallow = cmlow[length(cmlow) - 1]

* Find the last time each common mode was 10 mV from its final value
let endhigh = vecmax(time * (abs(cmhigh - finalhigh) gt 0.01))
let endlow = vecmax(time * (abs(cmlow - finallow) gt 0.01))

* Count an output that came to rest away from vcm as never settled
* A common-mode loop of the wrong sign also comes to rest quickly, at a rail.
let stop = time[length(time) - 1]
if abs(finalhigh - 0.64) gt 0.05
  let endhigh = stop
end
if abs(finallow - 0.64) gt 0.05
  let endlow = stop
end
let settle_high_us = (endhigh - 0.5u) * 1e6
let settle_low_us = (endlow - 0.5u) * 1e6
let settle_us = settle_high_us
if settle_low_us > settle_us
  let settle_us = settle_low_us
end
print settle_high_us settle_low_us settle_us
.endc
.end
