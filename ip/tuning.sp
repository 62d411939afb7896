* Master tuning loop
.subckt tuning vdd vss vc vc_int vcm vbn vbp vbc vbo vdp vdn vsp vsn ph1 ph1b ph2 ph2b hold holdb chop chopb act actb

* Replica
* The loop is negative: Gm rises with vc, the extra current into x drives vc_int down through the
* inverting integrator, and vc follows it through the ripple filter.
xreplica vdd vss rinp rinn routp routn vc vcm vbn vbp vbc gm_cell

* Chop the replica input
xcin1n rinp chopb vdp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L = 0.5 um for low leakage and charge injection; the chopper sees only gate loads
xcin1p rinp chop vdp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcin2n rinn chopb vdn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcin2p rinn chop vdn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcin3n rinp chop vdn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcin3p rinp chopb vdn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcin4n rinn chop vdp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcin4p rinn chopb vdp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Chop the replica output
* With vdp on the positive input, routn carries +2 Gm dV once the common-mode loop has balanced b,
* so routn goes to the summing side while chop is low.
xcout1n xs chopb routn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the input switches, since it carries the 1.3 uA into x
xcout1p xs chop routn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcout2n b chopb routp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout2p b chop routp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcout3n xs chop routp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout3p xs chopb routp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcout4n b chop routn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcout4p b chopb routn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Free node b
* It carries the inductor node's capacitance per side, so the replica's common-mode loop
* sees the load it has in the ladder.
xcb b vss cap_cmim w=37.18u l=37.18u ; 2.08 pF

* Park b after enable
* In power-down b sinks with the replica's outputs, and the replica's low-gain CMFB took over 2 us
* to bring it back, whose charge then went into x at the release (a 38 mV dip of vc_int - x at
* wake_count 8). b is therefore tied to vcm from enable, while the biases start, and let go about
* 4 us later, or at the release if that comes first. Its operating point lies about 40 mV under
* vcm, and a tie held up to a late release left the replica's common-mode current that moves it
* there, about 50 fC, on Cint (W5). Let go earlier, b settles while the hold lasts. The delay is
* longer than the shortest hold at every corner, because b let go before the biases have
* settled wanders by 100 mV.
xparkr1 act park1 vss rppd w=0.5u l=770u ; 400k
xparkr2 park1 park2 vss rppd w=0.5u l=770u
xparkr3 park2 park3 vss rppd w=0.5u l=770u
xparkr4 park3 park_rc vss rppd w=0.5u l=770u ; 1.6M in all
xparkc park_rc vss cap_cmim w=49u l=49u ; 3.6 pF, about 4 us to the buffer threshold
xparksquare act_slow park_rc vdd vss sg13g2_buf_1
* Empty the delay in power-down
* Left to the 1.6M alone, park_rc fell through the buffer's threshold for several microseconds
* after act fell, and the buffer's shoot-through raised the power-down current from 0.05 to 1.2 uA
* 3 us into a power-down, and to 5.5 uA 3 us after a power-down with the clock stopped (idd, tt).
xparkreset park_rc actb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 20k on, so 3.6 pF empties in 0.1 us; L = 0.5 um keeps its leakage far under the 0.75 uA of the 1.6M while it charges
xbtie btie holdb actb act_slow vdd vss sg13g2_nor3_1
xbtieinv btieb btie vdd vss sg13g2_inv_1
xbtien b btie vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the size of the hold switch ties, about 20k, so b follows vcm within 0.1 us
xbtiep b btieb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SC resistor and hold
* The SC resistor and the replica reach x through hold switches of their own. Through a shared
* switch the replica's 1.3 uA would leave the top plate a few millivolts from x at the end of
* every transfer.
xsc vdd vss vsp vsn vcm xsc ph1 ph1b ph2 ph2b sc_resistor
xholdsc vdd vss x xsc vcm hold holdb act actb hold_switch units=4
xholdreplica vdd vss x xs vcm hold holdb act actb hold_switch units=1

* Integrator
xota vdd vss vcm x vc_int vbo act actb miller_ota
xcint x vc_int cap_cmim w=115.4u l=115.4u ; 20 pF, top plate on the summing node
xcintb vc_int vss cparasitic c=2p

* Ripple filter
* The filter is cut from vc_int in power-down. The ladder's gate leakage (nanoamperes at 105 C)
* then pulls only vc down, and not the floating pair of x and vc_int, whose fall would move the
* charge on Cint through the parasitics of x.
xfilter vc_int actb rf0 vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS only, so that it stays off with vc far below vc_int
xrf1 rf0 rf1 vss rppd w=0.5u l=153.8u
xrf2 rf1 rf2 vss rppd w=0.5u l=153.8u
xrf3 rf2 rf3 vss rppd w=0.5u l=153.8u
xrf4 rf3 vc vss rppd w=0.5u l=153.8u ; 320k in all
xcf vc vss cap_cmim w=57.68u l=57.68u ; 5 pF, pole at 100 kHz

* Filter bypass in powered hold
* vc has sunk in power-down. The bypass brings it back to vc_int within a fraction of a us of
* enable, instead of through the 1.6 us filter.
xbypassgate bypassb hold act vdd vss sg13g2_nand2_1
xbypass vc_int bypassb vc vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 20k at the held vc, so the OTA sees Cf through it

* Wire loads
xcp1 x vss cparasitic c=5f
xcp2 xs vss cparasitic c=5f
xcp9 xsc vss cparasitic c=5f
xcp10 rf0 vss cparasitic c=2f
xcp11 bypassb vss cparasitic c=1f
xcp3 b vss cparasitic c=10f
xcp12 btie vss cparasitic c=1f
xcp13 btieb vss cparasitic c=1f
xcp14 park_rc vss cparasitic c=2f
xcp15 act_slow vss cparasitic c=2f
xcp4 rinp vss cparasitic c=2f
xcp5 rinn vss cparasitic c=2f
xcp6 routp vss cparasitic c=3f
xcp7 routn vss cparasitic c=3f
xcp8 vc vss cparasitic c=10f
.ends tuning
