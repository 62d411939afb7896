zamtune third harmonic of the ladder at the locked vc

* tools/tuned_bench.py runs benches/lock.sp first, at the same corner and sample, and gives this deck
* vladder, the locked vc moved with vcm at rest (vladder_rest), in a .param line ahead of it.

* The tuning loop and its biases, as locked, first and in the same order as in the lock deck
* Its clock and chopper are stopped below, so the loop rests as in the ac bench's operating point.
.include benches/tuning_loop.inc

* Full-scale tone, 200 mVpp differential at 100 kHz, around the IP's vcm
vtone tone 0 sin(0 0.1 100k)
edrivep drivep vcm tone 0 0.5
edriven driven vcm tone 0 -0.5
rinp drivep inp 1k
rinn driven inn 1k

* Ladder under test, vc held at the value found
* The ladder is the drawn one's extraction, among the cells that signoff gives.
xladder vdd 0 inp inn outp outn vladder vcm vbn vbp vbc ladder
vladder vladder 0 dc {vladder}
cloadp outp 0 200f
cloadn outn 0 200f

.control
save inp inn outp outn vcm vladder

* Stop the clock and the chopper low, where the operating point has them
alter @vclk[pulse] = [ 0 0 0 2n 2n 123n 250n ]
alter @vchop[pulse] = [ 0 0 10n 2n 2n 1998n 4u ]

* The tone starts with the transient, and the ladder's slowest pole, near 1 MHz with a Q under 2,
* has decayed to under -80 dB after 10 us, so the tone is read over the period from 10 to 20 us.
tran 10n 20u 0 10n
meas tran vcm_tone avg v(vcm) from=10u to=20u
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
