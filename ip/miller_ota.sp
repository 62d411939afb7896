* Tuning integrator OTA
*
* Bias reference for bias_gen, one diode-connected device with its source on the rail:
*   vbo  sg13_lv_nmos w=1u l=2u  1 uA   (tail is 4 units, output sink 20 units)
* Power-down: vbo at vss. The output stage is also cut in both supply legs by act and actb,
* so vc_int and the inverting input float and keep their charge.
* Active: 24 uA from vdd.

.subckt miller_ota vdd vss inp inn out vbo act actb

* Input pair
* The inverting input is the summing node of the tuning loop, so its gate area also sets the offset.
xm1 d1 inn tail vss sg13_lv_nmos w=4u l=2u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA in weak inversion, 0.6 mV sigma
xm2 n1 inp tail vss sg13_lv_nmos w=4u l=2u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 tail vbo vss vss sg13_lv_nmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 uA

* Mirror load
xm3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same L and current density as the output device
xm4 n1 d1 vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output stage
* The loop needs about 8 MHz of crossover so that x settles within one phase after each packet.
xm6 out n1 ps vdd sg13_lv_pmos w=2u l=0.5u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA, ten mirror units
xm7 out vbo ns vss sg13_lv_nmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cut the supply legs
xmps ps actb vdd vdd sg13_lv_pmos w=4u l=0.13u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 mV drop at 20 uA
xmns ns act vss vss sg13_lv_nmos w=4u l=0.13u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation
* The zero resistor is about three times 1/gm of the output device, which moves the zero
* below the crossover and buys phase margin with the 3 pF that x and Cint put on the output.
xrz n1 nz vss rppd w=0.5u l=22.8u ; 12k
xcc nz out cap_cmim w=20.76u l=20.76u ; 0.65 pF

* Wire and bottom-plate loads
xcp1 out vss cparasitic c=65f
xcp2 n1 vss cparasitic c=3f
xcp3 d1 vss cparasitic c=2f
xcp4 tail vss cparasitic c=2f
xcp5 ps vss cparasitic c=2f
xcp6 ns vss cparasitic c=2f
xcp7 nz vss cparasitic c=2f
.ends miller_ota
