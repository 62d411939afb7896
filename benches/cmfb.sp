* ladder common-mode loop margins

* Supply and references
vsup vdd 0 {vdd}
vcmref vcm 0 0.64
vctl vc 0 0.77

* Bias references as built in bias_gen, sized for eight units
ibn vdd vbn 20u
xrefn vbn vbn 0 0 sg13_lv_nmos w=5u l=4u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibp vbp 0 20u
xrefp vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibc vbc 0 10u
xrefc vbc vbc vdd vdd sg13_lv_pmos w=1.25u l=4u m=8 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Common-mode probes
* Every unit senses its own output pins, so the loop cannot be cut in a wire outside the cell.
* The probe moves the vcm reference of the units that drive one node instead, and
* T = H / (1 - H) follows from the node's closed-loop response H to that reference.
* The cascode gates share that pin and add a small feedforward near the crossover.
vprobe1 vcm1 vcm dc 0 ac 0
vprobel vcml vcm dc 0 ac 0
vprobe3 vcm3 vcm dc 0 ac 0

* Input through 1 kOhm per side
rinp vcm inp 1k
rinn vcm inn 1k

* Ladder units, as in the ladder but with the vcm pin split by node
xgina vdd 0 inp inn n1n n1p vc vcm1 vbn vbp vbc gm_cell
xginb vdd 0 inp inn n1n n1p vc vcm1 vbn vbp vbc gm_cell
xgr1 vdd 0 n1p n1n n1p n1n vc vcm1 vbn vbp vbc gm_cell
xgy2 vdd 0 nlp nln n1p n1n vc vcm1 vbn vbp vbc gm_cell
xgy1 vdd 0 n1p n1n nln nlp vc vcml vbn vbp vbc gm_cell
xgy4 vdd 0 outp outn nlp nln vc vcml vbn vbp vbc gm_cell
xgy3 vdd 0 nlp nln outn outp vc vcm3 vbn vbp vbc gm_cell
xgr3 vdd 0 outp outn outp outn vc vcm3 vbn vbp vbc gm_cell

* Node 1 capacitor, as in the ladder
xc1a n1p n1n cap_cmim w=31.171u l=31.171u
xc1b n1n n1p cap_cmim w=31.171u l=31.171u
xb1a n1n 0 cparasitic c=146.2f
xb1b n1p 0 cparasitic c=146.2f

* Inductor node capacitor
xcla nlp nln cap_cmim w=24.751u l=24.751u
xclb nln nlp cap_cmim w=24.751u l=24.751u
xbla nln 0 cparasitic c=92.3f
xblb nlp 0 cparasitic c=92.3f

* Node 3 capacitor
xc3a outp outn cap_cmim w=32.156u l=32.156u
xc3b outn outp cap_cmim w=32.156u l=32.156u
xb3a outn 0 cparasitic c=155.6f
xb3b outp 0 cparasitic c=155.6f

* Transmission zero
xc2pa n1p outp cap_cmim w=12.463u l=12.463u
xc2pb outp n1p cap_cmim w=12.463u l=12.463u
xc2na n1n outn cap_cmim w=12.463u l=12.463u
xc2nb outn n1n cap_cmim w=12.463u l=12.463u
xb2pa outp 0 cparasitic c=23.5f
xb2pb n1p 0 cparasitic c=23.5f
xb2na outn 0 cparasitic c=23.5f
xb2nb n1n 0 cparasitic c=23.5f

* Common-mode capacitors
xcm1p n1p 0 cap_cmim w=12.857u l=12.857u
xcm1n n1n 0 cap_cmim w=12.857u l=12.857u
xcmlp nlp 0 cap_cmim w=18.204u l=18.204u
xcmln nln 0 cap_cmim w=18.204u l=18.204u

* Wire loads
xw1p n1p 0 cparasitic c=10f
xw1n n1n 0 cparasitic c=10f
xwlp nlp 0 cparasitic c=10f
xwln nln 0 cparasitic c=10f
xw3p outp 0 cparasitic c=10f
xw3n outn 0 cparasitic c=10f

* Output load
cloadp outp 0 200f
cloadn outn 0 200f

.control
save n1p n1n nlp nln outp outn

echo "cmfb: probing the common-mode loop of n1"
alter vprobe1 ac = 1
ac dec 40 10k 1g
let h = (v(n1p) + v(n1n)) / 2
let loop = h / (1 - h)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
meas ac fcross_n1 when loopdb=0 fall=1
meas ac phase_n1 find loopdeg at=fcross_n1
let pm_n1_deg = 180 + phase_n1 - 360 * floor((180 + phase_n1) / 360)
alter vprobe1 ac = 0
print pm_n1_deg
set pm_n1 = "$&pm_n1_deg"

echo "cmfb: probing the common-mode loop of nl"
alter vprobel ac = 1
ac dec 40 10k 1g
let h = (v(nlp) + v(nln)) / 2
let loop = h / (1 - h)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
meas ac fcross_nl when loopdb=0 fall=1
meas ac phase_nl find loopdeg at=fcross_nl
let pm_nl_deg = 180 + phase_nl - 360 * floor((180 + phase_nl) / 360)
alter vprobel ac = 0
print pm_nl_deg
set pm_nl = "$&pm_nl_deg"

echo "cmfb: probing the common-mode loop of n3"
alter vprobe3 ac = 1
ac dec 40 10k 1g
let h = (v(outp) + v(outn)) / 2
let loop = h / (1 - h)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
meas ac fcross_n3 when loopdb=0 fall=1
meas ac phase_n3 find loopdeg at=fcross_n3
let pm_n3_deg = 180 + phase_n3 - 360 * floor((180 + phase_n3) / 360)
alter vprobe3 ac = 0
print pm_n3_deg
set pm_n3 = "$&pm_n3_deg"

let pm_deg = $pm_n1
if $pm_nl < pm_deg
  let pm_deg = $pm_nl
end
if $pm_n3 < pm_deg
  let pm_deg = $pm_n3
end
print pm_deg
.endc
.end
