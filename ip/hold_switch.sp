* Low-leakage hold switch
.subckt hold_switch vdd vss x xs vcm hold holdb act actb units=4

* Tie control
xtie tie holdb actb vdd vss sg13g2_nor2_1
xtieb tieb tie vdd vss sg13g2_inv_1

* Inner switch
* NMOS only, with its middle node mn pulled to vdd in power-down, so the inner device sees a
* gate-source voltage of about -0.6 V whatever vcm and the far side do while the biases are off.
* Its leakage into x is then junction leakage, which takes charge out of x. A PMOS half leaked
* 44 pA into x from its n-well at ff_hot and 105 C and set the droop, and near vcm it carried
* little of the packet, so it is left out. hold is not used.
xs1n x holdb mn vss sg13_lv_nmos w=3u l=0.5u m={units} as=1.02p ad=1.02p ps=6.68u pd=6.68u ; the NMOS half of the former gate, about 2.2k against 30k for its PMOS half at ss_cold near vcm; four units for an SC packet, one for the replica's DC current

* Outer switch
* It stays on while powered, so in hold the replica and the SC resistor see vcm through the tie.
xs2n mn act xs vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um in all, the NMOS half of the former outer gate, unchanged; it is on whenever the IP is powered

* Tie to vcm in powered hold
xs3na mn tie vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, it only holds mn at vcm in powered hold
xs3pa mn tieb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS width for its lower mobility

* Park the middle node in power-down
xs4p mn act vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, so its leakage while powered stays near 10 pA

* Wire loads
xcp1 x vss cparasitic c=3f
xcp2 mn vss cparasitic c=2f
xcp4 xs vss cparasitic c=3f
xcp5 tie vss cparasitic c=1f
xcp6 tieb vss cparasitic c=1f
.ends hold_switch
