* Degenerated gm cell
*
* Bias references for bias_gen, one diode-connected device per net with its source on the rail:
*   vbn  sg13_lv_nmos w=5u l=4u     2.5 uA   (tails are 5 such units, CMFB tails 1 unit each)
*   vbp  sg13_lv_pmos w=10u l=4u    2.5 uA   (loads are 3 units)
*   vbc  sg13_lv_pmos w=1.25u l=4u  1.25 uA  (puts about 0.2 V across the PMOS loads)
* Scaling a reference (m units at m times the current) keeps its voltage.
* Power-down: vbn at vss, vbp and vbc at vdd. The cell then draws leakage only.
* Active: 30 uA from vdd. The output common mode follows vcm within about 10 mV.
* Gm depends on vc less the input common mode, so an input common mode 1 mV above vcm
* lowers Gm as much as 1 mV less on vc (0.35 to 0.5 % near the tuned vc).

.subckt gm_cell vdd vss inp inn outp outn vc vcm vbn vbp vbc

* Input pair
xinp dp inp sp vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wide for a low Vgs, which lifts sp and keeps the tails saturated at ss cold
xinn dn inn sn vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* NMOS cascodes
* The gate sits at vcm, so the input device gets Vgs(input) - Vgs(cascode) of Vds.
* At ss cold with vcm at 0.61 V, 200 mVpp at the input swings sp and sn by 37 mV either way, and the
* tails and the input devices each need that much above their Vdsat. The input and cascode sizes share
* the 0.31 V on dp between them (extracted cell, DC sweep of one cell at ss_cold).
xcasp outp vcm dp vss sg13_lv_nmos w=20u l=4u m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; wide and long for the lowest Vgs, which leaves the wide input pair its Vds
xcasn outn vcm dn vss sg13_lv_nmos w=20u l=4u m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Split tails
xtailp sp vbn vss vss sg13_lv_nmos w=5u l=4u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 12.5 uA, Vdsat 0.12 V at ss cold against 0.16 V on sp
xtailn sn vbn vss vss sg13_lv_nmos w=5u l=4u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Degeneration
xdeg sp sn vss rppd w=0.5u l=450u ; 231k, sets Gm near 0.55 of nominal with the stack off

* Phase lead
* 50 fF across the degeneration cancels the delay of the NMOS cascodes and the triode stack,
* about 0.9 degrees at 1 MHz near the tuned vc. The halves face opposite ways to balance the bottom plates.
xleada sp sn cap_cmim w=4.03u l=4.03u ; 25 fF
xleadb sn sp cap_cmim w=4.03u l=4.03u

* Triode stack
* Twenty-four short devices in series act as one of w/l 0.37 that keeps the short-channel threshold,
* so the stack is still nearly off at vc = vcm, where its Vgs equals that of the input pair.
* The stack's gate area sets most of the cell's Gm mismatch, and the replica and the ladder must stay
* one design, so every cell carries the large stack. Twelve 0.8u/0.18u devices gave 1.64% of Gm
* (one sigma) and these 0.89% in a DC deck of 72 cells at tt. Twelve 1.6u/0.36u devices of the same
* area gave 1.02%, but their lower threshold at L = 0.36 um reaches 12.5 uS below vc = 0.74 V.
xtri1 sp vc tri1 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; four times the gate area of twelve 0.8u devices, at the same w/l and L
xtri2 tri1 vc tri2 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri3 tri2 vc tri3 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri4 tri3 vc tri4 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri5 tri4 vc tri5 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri6 tri5 vc tri6 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri7 tri6 vc tri7 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri8 tri7 vc tri8 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri9 tri8 vc tri9 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri10 tri9 vc tri10 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri11 tri10 vc tri11 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri12 tri11 vc tri12 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri13 tri12 vc tri13 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri14 tri13 vc tri14 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri15 tri14 vc tri15 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri16 tri15 vc tri16 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri17 tri16 vc tri17 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri18 tri17 vc tri18 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri19 tri18 vc tri19 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri20 tri19 vc tri20 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri21 tri20 vc tri21 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri22 tri21 vc tri22 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri23 tri22 vc tri23 vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xtri24 tri23 vc sn vss sg13_lv_nmos w=1.6u l=0.18u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* PMOS loads
xloadp cp vbp vdd vdd sg13_lv_pmos w=10u l=4u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 7.5 uA, three vbp units
xloadn cn vbp vdd vdd sg13_lv_pmos w=10u l=4u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcpp outp vbc cp vdd sg13_lv_pmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; short for a small Cgs, since cp is in the common-mode loop. Six fingers give Gm·Rout 177 at ff_hot but 146 at 1.08 V, ff and 105 C
xcpn outn vbc cn vdd sg13_lv_pmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Common-mode sense
* Each pair compares one output with vcm. Differential swing cancels in the sum of the vcm-side currents.
* The output-side drains go to a dummy diode rather than to vdd. Unequal drain voltages would offset
* the pairs through DIBL, and the offset turns the swing into common-mode ripple at twice the signal frequency.
xsensep cmfd outp sensea vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 mV of offset (one sigma)
xrefp cmf vcm sensea vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to the sense device
xsensen cmfd outn senseb vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefn cmf vcm senseb vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsenseta sensea vbn vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 uA, one vbn unit, and the two pairs make the 5 uA CMFB budget
xsensetb senseb vbn vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Common-mode correction
* Current is injected at the cascode sources, where the cascode hides it from the output resistance.
* The diode and injectors are small, so the loop's second pole lies near 100 MHz.
* Loop transconductance is about 50 uS per output, so two loops 5 mV apart trade about 0.13 uA.
xcmdiode cmf cmf vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L = 1 um keeps its pole near 100 MHz
xcmdummy cmfd cmfd vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same size as the diode, so the sense drains sit at equal voltages
xinjp cp cmf vdd vdd sg13_lv_pmos w=2.1u l=1u m=2 as=0.714p ad=0.714p ps=4.88u pd=4.88u ; 5.25 uA at balance, range 0 to 10.5 uA, matched to the tails' current
xinjn cn cmf vdd vdd sg13_lv_pmos w=2.1u l=1u m=2 as=0.714p ad=0.714p ps=4.88u pd=4.88u

.ends gm_cell
