zamtune ac response at the locked vc

* tools/tuned_bench.py runs benches/lock.sp first, at the same corner and sample, and gives this deck
* vladder, the locked vc moved with vcm at rest (vladder_rest), in a .param line ahead of it.

* The tuning loop and its biases, as locked, first and in the same order as in the lock deck
.include benches/tuning_loop.inc

* Ladder under test, vc held at the value found
* The ladder is the drawn one's extraction, among the cells that signoff gives.
vsig sig 0 dc 0 ac 1
esigp drvp vcm sig 0 0.5
esign drvn vcm sig 0 -0.5
rinp drvp inp 1k
rinn drvn inn 1k
xladder vdd 0 inp inn outp outn vladder vcm vbn vbp vbc ladder
vladder vladder 0 dc {vladder}
cloadp outp 0 200f
cloadn outn 0 200f

.control
* Measure the ladder at the locked vc, with the SC resistor at rest
echo "ac: ladder response"
op
echo "vcm_ac = $&v(vcm)"
ac dec 40 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
