* Switched-capacitor resistor
.subckt sc_resistor vdd vss vsp vsn vcm x ph1 ph1b ph2 ph2b

* Sampling capacitor
* The top plate only moves between vcm and x, which sit at the same voltage, so its parasitics
* carry no charge. The bottom plate swings from vsp to vsn and draws its charge from the string.
xcsc top bottom cap_cmim w=32.67u l=32.67u ; 1.606 pF, 2.8% above 1.5625 pF to centre the corner, since the string ends, the string's top-to-bottom current mismatch and the wide input pair leave the ladder's Gm low by 1 to 4%

* Reset on ph1
xs1n bottom ph1 vsp vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4k at mid-rail in ss cold, 18 ns with Csc
xs1p bottom ph1b vsp vdd sg13_lv_pmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2n top ph1 vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2p top ph1b vcm vdd sg13_lv_pmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Transfer on ph2
* The top-plate gates are equal in both phases, so the channel charge that one leaves on the
* top plate is close to what the other takes back.
xs3n bottom ph2 vsn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3p bottom ph2b vsn vdd sg13_lv_pmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4n top ph2 x vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4p top ph2b x vdd sg13_lv_pmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Wire and bottom-plate loads
xcp1 bottom vss cparasitic c=156f
xcp2 top vss cparasitic c=5f
xcp3 x vss cparasitic c=3f
.ends sc_resistor
