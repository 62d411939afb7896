bias_gen start-up from an empty vcm

* Supply and enable
* The supply ramps up in 100 ns and the run starts from power-on with every node at zero, because
* an operating point of the powered-down circuit at -40 C has nodes held only by femtoamperes.
* ibias and bias_en rise together at 0.5 us with 2 ns edges, as the sequencer and the bench do.
vdd vdd 0 pwl(0 0 0.1u {vdd})
iref vdd ibias pwl(0 0 0.5u 0 0.502u 10u)
venable enable_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
xbufen bias_en enable_src vdd 0 sg13g2_buf_1
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen

* Gm cells on the biases
* Nine units, as in the ladder and the replica, with their inputs at vcm through 1 kOhm.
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

* Control voltage from the ripple filter, 100 kHz from vdd/1.5
rvcsrc vctl vc 320k
vvc vctl 0 dc {vdd/1.5}
xcvc vc 0 cap_cmim w=57.68u l=57.68u

* Miller OTA gate load on vbo
xvbo 0 vbo 0 0 sg13_lv_nmos w=1u l=2u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail and load probes
* Copies of one cell's tail and PMOS load, with their drains at the voltages they have in the cell.
xtailprobe tailprobe vbn 0 0 sg13_lv_nmos w=5u l=4u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vtailprobe tailprobe 0 dc 0.25
xloadprobe loadprobe vbp vdd vdd sg13_lv_pmos w=10u l=4u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vloadprobe loadprobe 0 dc {vdd - 0.2}

.options method=gear reltol=1e-4

.control
save vcm vbn vbp vbc vbo vtailprobe#branch vloadprobe#branch o1p o1n bias_en
echo "bias_startup: enable at 0.5 us"
tran 5n 8u uic

* Start-up time
let vcm_final = vcm[length(vcm) - 1]
let vcm_error = abs(vcm - vcm_final)
meas tran vcm_end when vcm_error=0.006 cross=last
let startup_us = (vcm_end - 0.5u) * 1e6
print vcm_final startup_us

* Balance of one cell's tail and load
* Three fifths of the tail is what the loads must carry, since the CMFB injectors take two vbn units.
meas tran tail_current avg vtailprobe#branch from=7u to=8u
meas tran load_current avg vloadprobe#branch from=7u to=8u
let tail_ua = -tail_current * 1e6
let load_ua = load_current * 1e6
let imbalance_pct = abs(0.6 * tail_ua - load_ua) / load_ua * 100
meas tran cm_out avg o1p from=7u to=8u
let cm_offset_mv = (cm_out - vcm_final) * 1e3
print tail_ua load_ua imbalance_pct cm_offset_mv
.endc
.end
