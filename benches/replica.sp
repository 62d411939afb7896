Replica offset current into the summing node

* Supply and bias
vdd vdd 0 {vdd}
iref vdd ibias dc 10u
ven enable 0 {vdd}
xbufen bias_en enable vdd 0 sg13g2_buf_1
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen

* Shorted input
* Both inputs see vcm through 1k, so any current into x is offset of the replica itself.
rinp vcm rinp 1k
rinn vcm rinn 1k

* Replica with its output chopper
vchop chopsource 0 dc 0
xbufchop chop chopsource vdd 0 sg13g2_buf_1
xinvchop chopb chop vdd 0 sg13g2_inv_1
xreplica vdd 0 rinp rinn routp routn vcfix vcm vbn vbp vbc gm_cell
xcout1n xs chopb routn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout1p xs chop routn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcout2n b chopb routp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout2p b chop routp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcout3n xs chop routp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout3p xs chopb routp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcout4n b chop routn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout4p b chopb routn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb b 0 cap_cmim w=37.18u l=37.18u

* Summing node held at vcm
* The hold switch is closed, as in normal operation.
vhigh high 0 {vdd}
vlow low 0 0
xbufhold hold low vdd 0 sg13g2_buf_1
xbufholdb holdb high vdd 0 sg13g2_buf_1
xhold vdd 0 x xs vcm hold holdb act actb hold_switch units=1
vsum x vcm 0

* Control voltage
* A mid-range value near lock, through the 320k ripple filter resistance.
vcsource vcsource 0 0.85
xrf vcsource vcfix 0 rppd w=0.5u l=615u

.control
save vsum#branch b vcm vdd
op
let ix0 = i(vsum)
print v(b) v(vcm)
* Swap the chopper
let supply = v(vdd)
alter vchop = $&supply
op
let ix1 = i(vsum)
print v(b) v(vcm)
let ix_na = abs(op1.ix0)*1e9
if abs(ix1)*1e9 > ix_na
  let ix_na = abs(ix1)*1e9
end
let ix_chopped_na = abs(op1.ix0 + ix1)/2*1e9
print ix_na ix_chopped_na
.endc
.end
