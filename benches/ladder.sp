zamtune ladder response at a fixed vc

* Supply and references
vsup vdd 0 {vdd}
vcmref vcm 0 0.6375
vctl vc 0 0.82

* Bias references as built in bias_gen, sized for eight units
* Diodes rather than fixed voltages, so that the tails and loads keep their currents at every corner.
* At tt they give vbn 0.295 V, vbp 0.710 V and vbc 0.562 V, within 4 mV of bias_gen's.
ibn vdd vbn 20u
xrefn vbn vbn 0 0 sg13_lv_nmos w=5u l=4u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibp vbp 0 20u
xrefp vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
ibc vbc 0 10u
xrefc vbc vbc vdd vdd sg13_lv_pmos w=1.25u l=4u m=8 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* Differential input through 1 kOhm per side
vsig sig 0 dc 0 ac 1
esigp drvp vcm sig 0 0.5
esign drvn vcm sig 0 -0.5
rinp drvp inp 1k
rinn drvn inn 1k

* Ladder under test, with the output load of the IP
xladder vdd 0 inp inn outp outn vc vcm vbn vbp vbc ladder
cloadp outp 0 200f
cloadn outn 0 200f

.control
echo "ladder: operating point"
op
print v(vbn) v(vbp) v(vbc)
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
print out_cm_mv

echo "ladder: DC gain"
tf v(outp,outn) vsig
let dc_gain_db = 20 * log10(abs(transfer_function))
print dc_gain_db

echo "ladder: AC response"
ac dec 40 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
