* gm cell transconductance and output resistance

* Supply and references
.param vcmval=0.64
vsup vdd 0 {vdd}
vcmref vcm 0 {vcmval}
vctl vc 0 0.8

* Bias references as built in bias_gen
ibn vdd vbn 2.5u
xrefn vbn vbn 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibp vbp 0 2.5u
xrefp vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibc vbc 0 1.25u
xrefc vbc vbc vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Input steps of +-10 mV differential through 1 kOhm per side
vhigh high 0 {vcmval+0.005}
vlow low 0 {vcmval-0.005}
rpos1 high inpos 1k
rpos2 low inneg 1k
rneg1 low innp 1k
rneg2 high innn 1k
rq1 vcm inq 1k
rq2 vcm inqb 1k

* Short-circuit output currents, outputs held at vcm
xpos vdd 0 inpos inneg opos oneg vc vcm vbn vbp vbc gm_cell
vopos opos vcm 0
voneg oneg vcm 0
xneg vdd 0 innp innn onp onn vc vcm vbn vbp vbc gm_cell
vonp onp vcm 0
vonn onn vcm 0

* Output common mode of a free cell
xfree vdd 0 inq inqb ofp ofn vc vcm vbn vbp vbc gm_cell
cofp ofp 0 1p
cofn ofn 0 1p

* Large-signal transfer, outputs held at vcm
vlin lin 0 dc 0
elinp linp vcm lin 0 0.5
elinn linn vcm lin 0 -0.5
rlinp linp inl 1k
rlinn linn inlb 1k
xlin vdd 0 inl inlb ol olb vc vcm vbn vbp vbc gm_cell
vol ol vcm 0
volb olb vcm 0

* Differential output resistance, inputs at vcm and outputs at vcm +-5 mV
xout vdd 0 inq inqb oq oqb vc vcm vbn vbp vbc gm_cell
voq oq vcm 5m
voqb oqb vcm -5m

.control
save vopos#branch voneg#branch vonp#branch vonn#branch voq#branch voqb#branch vol#branch volb#branch vdd vc vcm ofp ofn
echo "gm: sweeping vc"
dc vctl 0.4 1.32 0.002
let gm = (vonp#branch - vopos#branch + voneg#branch - vonn#branch) / 0.04
let gout = abs(voq#branch - voqb#branch) / 0.02
let gmrout = gm / gout
let gmus = gm * 1e6
let cmerror = ((v(ofp) + v(ofn)) / 2 - v(vcm)) * 1e3
let vtop = v(vdd)[0] - 0.1
let vcmdc = v(vcm)[0]
meas dc gm_vcm_us find gmus at=$&vcmdc
meas dc gm_top_us find gmus at=$&vtop
meas dc vc_nominal find v(vc) when gmus=12.5
meas dc gm_rout find gmrout at=$&vc_nominal
meas dc cm_offset_mv find cmerror at=$&vc_nominal

* Estimate HD3 at the tuned vc
* The odd part of the DC transfer is sampled at 30, 60 and 90 degrees of a 100 mV peak
* differential sine, and a twelve-point DFT gives the first and third harmonics.
echo "gm: sweeping the input at the tuned vc"
alter vctl dc = $&vc_nominal
dc vlin -0.1 0.1 0.001
let iout = vol#branch - volb#branch
meas dc ipos1 find iout at=0.05
meas dc ineg1 find iout at=-0.05
meas dc ipos2 find iout at=0.0866025
meas dc ineg2 find iout at=-0.0866025
meas dc ipos3 find iout at=0.1
meas dc ineg3 find iout at=-0.1
let half = (ipos1 - ineg1) / 2
let near = (ipos2 - ineg2) / 2
let peak = (ipos3 - ineg3) / 2
let first = (half + sqrt(3) * near + peak) / 3
let third = (2 * half - peak) / 3
let hd3_cell_dbc = 20 * log10(abs(third / first))
print hd3_cell_dbc
.endc
.end
