* Bias and reference generator
.subckt bias_gen vdd vss ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb

* Delay the shutdown
* act rises with bias_en but falls four slow delay cells after it, so the hold is raised before
* any bias collapses.
xdelay1 enable1 bias_en vdd vss sg13g2_dlygate4sd3_1
xdelay2 enable2 enable1 vdd vss sg13g2_dlygate4sd3_1
xdelay3 enable3 enable2 vdd vss sg13g2_dlygate4sd3_1
xdelay4 enable4 enable3 vdd vss sg13g2_dlygate4sd3_1
xactb actb bias_en enable4 vdd vss sg13g2_nor2_1
xact act actb vdd vss sg13g2_inv_1

* Input reference
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=4u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA per 1u/4u unit, Vov near 0.1 V for matching
xmrefoff ibias actb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds ibias and every NMOS mirror gate at vss in power-down

* PMOS mirror reference
xmbsink bsnk ibias vss vss sg13_lv_nmos w=1u l=4u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA
xmbcas pbias vcm bsnk vss sg13_lv_nmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, gate on vcm, so the sink sees about the Vds of its reference
* Start-up path
* With vcm near 0 the cascode is off, pbias carries nothing, and vref and vcm can rest at about
* 0.3 V with no current. This weak device beside the cascode always passes part of the sink
* current into pbias, so the block leaves that state. It shares the cascode's sink, so it cannot
* add to the 2 uA once the cascode conducts.
xmstart pbias act bsnk vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; at most a few tenths of a microampere
xmbref pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA per 2u/4u unit
xmboff pbias act vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns every PMOS source off in power-down

* Common-mode target
* The target is 0.28 vdd plus 2 uA into 159k. The slow corners pair low vdd with high rppd and the
* fast corners the reverse, so the two terms cancel there.
xmtop divtop actb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a few kilohms on, under 1% of the 572k leg
xrtop divtop vref vss rppd w=0.5u l=1111u ; 572k
xrbottom vref vss vss rppd w=0.5u l=427u ; 220k
xmvref vref pbias vdd vdd sg13_lv_pmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
xcref vref vss cap_cmim w=26u l=26u ; 1 pF, 1 MHz pole against vdd noise

* vcm buffer input stage
* Each load is a diode beside a 1.75 uA source, so the diode carries an eighth of its 2 uA branch.
* At start-up the whole 4 uA tail can reach one diode, which drives its output device to nine times
* its rest current.
xmpairref stagea vref tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low Vth at long L leaves tail headroom at ss_cold
xmpairfb stageb vcm tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail tail ibias vss vss sg13_lv_nmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 uA, twice the rest current that the outputs need, so that vcm slews at start-up
xmloada stagea stagea vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; short, to keep the stagea pole above 20 MHz
xmloadb stageb stageb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsourcea stagea pbias vdd vdd sg13_lv_pmos w=3.5u l=4u as=1.19p ad=1.19p ps=7.68u pd=7.68u ; 1.75 uA, leaving the diode its 0.25 uA
xmsourceb stageb pbias vdd vdd sg13_lv_pmos w=3.5u l=4u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* vcm buffer output stage
* One half of the pair drives the PMOS output and the other the NMOS one, so vcm sinks as well as
* it sources. The load capacitance sets the dominant pole.
xmout vcm stagea vdd vdd sg13_lv_pmos w=8u l=0.5u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 32 times the load diode, 8 uA, so vcm settles within 2 us of enable
xmturn turn stageb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xmturnref turn turn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsink vcm turn vss vss sg13_lv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 uA, to pull vcm back after the cascode gates overshoot it at start-up
xmoutoff stagea act vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmturnoff stageb act vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsinkoff turn actb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; both output devices firmly off in power-down, so vcm floats

* vcm decoupling
xcvcm vcm vss cap_cmim w=58u l=58u ; 5 pF, the gm cell cascode gates add about 30 pF more

* Reference string
* Eight matched 40k units keep vsp - vsn at exactly 4 (vdp - vdn) whatever the switched load draws.
xmstrtop vsp pbias vdd vdd sg13_lv_pmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA, about 53 mV of dV under the switched load, so the replica works near its small-signal Gm
xru1 vsp sp1 vss rppd w=0.5u l=78u
xru2 sp1 sp2 vss rppd w=0.5u l=78u
xru3 sp2 vdp vss rppd w=0.5u l=78u
xru4 vdp vladder vss rppd w=0.5u l=78u
xru5 vladder vdn vss rppd w=0.5u l=78u
xru6 vdn sn2 vss rppd w=0.5u l=78u
xru7 sn2 sn1 vss rppd w=0.5u l=78u
xru8 sn1 vsn vss rppd w=0.5u l=78u
xmstrbot vsn ibias vss vss sg13_lv_nmos w=1u l=4u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA

* Ladder common mode
* Each gm cell's output common mode sits off vcm by its tail-to-load imbalance over its low-gain
* CMFB, from +9 mV at ss_cold to -7 mV at ff_hot in one cell alone, and Gm moves 0.5% per mV of
* input common mode. A spare cell connected as a ladder termination settles at the same offset, and
* the string is centred on it, so the replica's inputs sit at the common mode of the ladder's nodes.
xladdercm vdd vss vladder vladder vladder vladder vcm vcm vbn vbp vbc gm_cell

* Tie the string centre to vcm in power-down
* Off, the spare cell leaves vladder with only junction leakage, and at -40 C the decks that start
* in power-down find no operating point.
xladdertien vladder actb vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the size of the b tie, since it only has to hold the string centre in power-down
xladdertiep vladder act vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* String end decoupling
* Both ends are decoupled to vcm, so they ride on it when vcm collapses in power-down and when it
* comes back at enable, and the string starts from about its place around vcm. With vsn decoupled
* to vss, vsn discharged to about 25 mV in power-down and recharged through 160k into 20 pF, and
* at a release 2.3 us after enable it sat at 0.27 V against 0.54 V (wake deck, tt, 105 C). The
* SC resistor takes its ph1 charge from vsp and gives its ph2 charge to vsn, so the ph2 packets now
* return through vcm. Each packet still drains the ends, and the SC resistor samples less than the
* mean 4 dV that the replica sees. With 10 pF ends a copy of the ac deck with a 30 us lock gave
* 0.930 MHz at ss_cold, and with 20 pF 0.955 MHz.
xcendp vsp vcm cap_cmim w=115.4u l=115.4u ; 20 pF
xcendn vsn vcm cap_cmim w=115.4u l=115.4u ; 20 pF

* Gm cell references
* Each is the diode that the gm cell bias notes ask for, fed from a matched mirror.
xmnsource nsrc pbias vdd vdd sg13_lv_pmos w=2u l=4u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA, five units of the pbias reference
xmncas vbn vss nsrc vdd sg13_lv_pmos w=2u l=1u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, gate on vss, so the source keeps about 0.5 V of Vsd at 1.08 V and -40 C
xmnref vbn vbn vss vss sg13_lv_nmos w=5u l=4u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; two gm cell references at twice their current
xmnoff vbn actb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpsink psnk ibias vss vss sg13_lv_nmos w=1u l=4u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA, whole units of the input reference so that the ratio holds
xmpcas vbp vcm psnk vss sg13_lv_nmos w=1u l=1u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, gate on vcm, so the sink sees about the Vds of its reference
xmpref vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpoff vbp act vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcsink csnk ibias vss vss sg13_lv_nmos w=1u l=4u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA
xmccas vbc vcm csnk vss sg13_lv_nmos w=1u l=1u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, as for vbp
xmcref vbc vbc vdd vdd sg13_lv_pmos w=1.25u l=4u m=4 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; four gm cell references at four times their current
xmcoff vbc act vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller OTA reference
xmosource vbo pbias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xmoref vbo vbo vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmooff vbo actb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire and bottom-plate loads
xcp1 vcm vss cparasitic c=1p
xcp2 vsp vss cparasitic c=20f
xcp3 vsn vss cparasitic c=20f
xcp4 vref vss cparasitic c=5f
xcp5 pbias vss cparasitic c=5f
xcp6 stagea vss cparasitic c=3f
xcp7 stageb vss cparasitic c=3f
xcp8 tail vss cparasitic c=3f
xcp12 turn vss cparasitic c=3f
xcp9 vdp vss cparasitic c=3f
xcp10 vdn vss cparasitic c=3f
xcp11 ibias vss cparasitic c=5f
.ends bias_gen
