* Low-leakage hold switch
.subckt hold_switch vdd vss x xs vcm hold holdb act actb units=4

* Tie control
xtie tie holdb actb vdd vss sg13g2_nor2_1
xtieb tieb tie vdd vss sg13g2_inv_1

* Inner switch
* The NMOS and PMOS halves keep separate middle nodes, mn and mp. In power-down mn is pulled to
* vdd and mp to vss, so both inner devices see a gate-source voltage of about -0.6 V whatever
* vcm and the far side do while the biases are off. Their leakage into x is then junction leakage.
* Keep the inner PMOS narrow: its drain edge on x leaks about 20 pA per um at 105 C.
xs1n x holdb mn vss sg13_lv_nmos w=3u l=0.5u m={units} as=1.02p ad=1.02p ps=6.68u pd=6.68u ; four units pass an SC packet within 0.1% in ss cold, one unit the replica's DC current
xs1p x hold mp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Outer switch
* It stays on while powered, so in hold the replica and the SC resistor see vcm through the tie.
xs2n mn act xs vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2p mp actb xs vdd sg13_lv_pmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tie to vcm in powered hold
xs3na mn tie vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3pa mn tieb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3nb mp tie vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3pb mp tieb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Park the middle nodes in power-down
xs4p mn act vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, so its leakage while powered stays near 10 pA
xs4n mp actb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short, the lowest NMOS leakage

* Wire loads
xcp1 x vss cparasitic c=3f
xcp2 mn vss cparasitic c=2f
xcp3 mp vss cparasitic c=2f
xcp4 xs vss cparasitic c=3f
xcp5 tie vss cparasitic c=1f
xcp6 tieb vss cparasitic c=1f
.ends hold_switch
