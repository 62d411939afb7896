zamtune output noise at the locked vc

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
* Integrate the ladder's output noise at the locked vc
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise with the clocked tuning loop at rest.
echo "noise: ladder output noise"
noise v(outp,outn) vsig dec 20 1k 10meg
* The integrated noise is the current plot after the analysis; its number follows the plots before it.
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
