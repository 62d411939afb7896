vcm buffer loop margin

* Supply and bias
vdd vdd 0 {vdd}
iref vdd ibias dc 10u
venable enable_src 0 dc {vdd}
xbufen bias_en enable_src vdd 0 sg13g2_buf_1
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen

* Gm cells on vcm
* The ladder's eight units and the replica load vcm with their cascode and CMFB reference gates.
rina vcm ina 1k
rinb vcm inb 1k
x1 vdd 0 ina inb o1p o1n vc vcm vbn vbp vbc gm_cell
x2 vdd 0 ina inb o2p o2n vc vcm vbn vbp vbc gm_cell
x3 vdd 0 ina inb o3p o3n vc vcm vbn vbp vbc gm_cell
x4 vdd 0 ina inb o4p o4n vc vcm vbn vbp vbc gm_cell
x5 vdd 0 ina inb o5p o5n vc vcm vbn vbp vbc gm_cell
x6 vdd 0 ina inb o6p o6n vc vcm vbn vbp vbc gm_cell
x7 vdd 0 ina inb o7p o7n vc vcm vbn vbp vbc gm_cell
x8 vdd 0 ina inb o8p o8n vc vcm vbn vbp vbc gm_cell
x9 vdd 0 ina inb o9p o9n vc vcm vbn vbp vbc gm_cell
xcap1 o1p o1n cap_cmim w=32.156u l=32.156u
xcap2 o2p o2n cap_cmim w=32.156u l=32.156u
xcap3 o3p o3n cap_cmim w=32.156u l=32.156u
xcap4 o4p o4n cap_cmim w=32.156u l=32.156u
xcap5 o5p o5n cap_cmim w=32.156u l=32.156u
xcap6 o6p o6n cap_cmim w=32.156u l=32.156u
xcap7 o7p o7n cap_cmim w=32.156u l=32.156u
xcap8 o8p o8n cap_cmim w=32.156u l=32.156u
xcap9 o9p o9n cap_cmim w=32.156u l=32.156u

* Control voltage near its tuned value
rvcsrc vctl vc 320k
vvc vctl 0 dc {vdd/1.5}
xcvc vc 0 cap_cmim w=57.68u l=57.68u

* SC resistor in its sampling phase
* On ph1 the top plate of Csc sits on vcm and the bottom plate on vsp, which is the heavier load
* of the two phases. The summing side is held at vcm, where the integrator keeps it.
vlow low 0 0
vhigh high 0 {vdd}
xbufph1 ph1 high vdd 0 sg13g2_buf_1
xbufph1b ph1b low vdd 0 sg13g2_buf_1
xbufph2 ph2 low vdd 0 sg13g2_buf_1
xbufph2b ph2b high vdd 0 sg13g2_buf_1
xsc vdd 0 vsp vsn vcm vcm ph1 ph1b ph2 ph2b sc_resistor

* Integrator input gate on vcm
xotain otad vcm otas 0 sg13_lv_nmos w=4u l=2u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rotad vdd otad 100k
rotas otas 0 100k

* Reference probe
* The buffer follows vref with unity feedback inside bias_gen, so the loop cannot be cut outside
* the block. A small current into vref moves the reference instead, and the loop gain follows
* from the closed-loop response as T = H / (1 - H).
iprobe 0 xbias.vref dc 0 ac 1u

.options method=gear reltol=1e-4

.control
save vcm xbias.vref
op
print v(vcm) v(xbias.vref)
echo "vcm_buffer: probing the loop through vref"
ac dec 40 1k 1g
let h = v(vcm) / v(xbias.vref)
let loop = h / (1 - h)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
meas ac dc_gain_db find loopdb at=1k
meas ac fcross when loopdb=0 fall=1
meas ac phase_cross find loopdeg at=fcross
let pm_deg = 180 + phase_cross - 360 * floor((180 + phase_cross) / 360)
let fcross_mhz = fcross / 1e6
print fcross_mhz pm_deg
.endc
.end
