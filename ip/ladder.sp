* Leapfrog ladder
.subckt ladder vdd vss inp inn outp outn vc vcm vbn vbp vbc

* Sources into node 1
* A unit sinks current at outp for a positive input, so the forward paths swap their output wires.
xgina vdd vss inp inn n1n n1p vc vcm vbn vbp vbc gm_cell
xginb vdd vss inp inn n1n n1p vc vcm vbn vbp vbc gm_cell

* Terminations
xgr1 vdd vss n1p n1n n1p n1n vc vcm vbn vbp vbc gm_cell
xgr3 vdd vss outp outn outp outn vc vcm vbn vbp vbc gm_cell

* Gyrators around the inductor node
xgy1 vdd vss n1p n1n nln nlp vc vcm vbn vbp vbc gm_cell
xgy2 vdd vss nlp nln n1p n1n vc vcm vbn vbp vbc gm_cell
xgy3 vdd vss nlp nln outn outp vc vcm vbn vbp vbc gm_cell
xgy4 vdd vss outp outn nlp nln vc vcm vbn vbp vbc gm_cell

* Node 1 capacitor
* Each floating capacitor is two halves with opposite orientation, so both sides carry one bottom plate.
* Drawn values are the targets less the parasitics at tt: 83.6 fF per unit output, 2.9 fF per unit input,
* bottom plates (about 10 % of each half), wires, the common-mode capacitors and, on node 3, the 200 fF
* per side of the output load (all as floating equivalents). The bottom plates and wires come from the
* drawn ladder's extraction (layout/ladder.py), which every bench simulates.
xc1a n1p n1n cap_cmim w=31.171u l=31.171u ; 1.462 pF, C1 3.48 pF less 0.56 pF
xc1b n1n n1p cap_cmim w=31.171u l=31.171u

* Inductor node capacitor
xcla nlp nln cap_cmim w=24.751u l=24.751u ; 0.923 pF, CL 2.32 pF less 0.47 pF
xclb nln nlp cap_cmim w=24.751u l=24.751u

* Node 3 capacitor
xc3a outp outn cap_cmim w=32.156u l=32.156u ; 1.556 pF, C3 3.48 pF less 0.37 pF
xc3b outn outp cap_cmim w=32.156u l=32.156u

* Transmission zero
* C2 is 0.47 pF from node 1 to node 3 on each polarity, a floating equivalent of 0.235 pF.
xc2pa n1p outp cap_cmim w=12.463u l=12.463u ; 0.235 pF
xc2pb outp n1p cap_cmim w=12.463u l=12.463u
xc2na n1n outn cap_cmim w=12.463u l=12.463u
xc2nb outn n1n cap_cmim w=12.463u l=12.463u

* Common-mode capacitors
* Grounded capacitance on node 1 and the inductor node slows their common-mode loops,
* which carry four and two units on little capacitance of their own.
xcm1p n1p vss cap_cmim w=12.857u l=12.857u ; 0.25 pF
xcm1n n1n vss cap_cmim w=12.857u l=12.857u
xcmlp nlp vss cap_cmim w=18.204u l=18.204u ; 0.5 pF
xcmln nln vss cap_cmim w=18.204u l=18.204u

.ends ladder
