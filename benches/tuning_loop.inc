* Tuning loop and its biases, as the ac, noise and hd3 benches run them
* tools/tuned_bench.py runs benches/lock.sp with this circuit alone, then the bench's own deck with
* this circuit and the ladder after it. Both decks hold these instances first and in this order, so
* that under mismatch the kit draws the same values for them in both, and the ladder draws its own.

* Supply and bench references
vdd vdd 0 {vdd}
iref vdd ibias dc 10u
venable enable_src 0 dc {vdd}
xbufen bias_en enable_src vdd 0 sg13g2_buf_1
vhold hold_src 0 dc 0
xbufhold hold hold_src vdd 0 sg13g2_buf_1
xinvhold holdb hold_src vdd 0 sg13g2_inv_1

* Clock and chopper, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_src clk_in 1k
xbufclk clk clk_in vdd 0 sg13g2_buf_1
vchop chop_src 0 pulse(0 {vdd} 10n 2n 2n 1998n 4u)
xbufchop chop chop_src vdd 0 sg13g2_buf_1
xinvchop chopb chop_src vdd 0 sg13g2_inv_1

* Tuning loop and biases
.include ip/tuning.sp
xbias vdd 0 ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen
xphase vdd 0 clk ph1 ph1b ph2 ph2b phase_gen
xtune vdd 0 vc vc_int vcm vbn vbp vbc vbo vdp vdn vsp vsn ph1 ph1b ph2 ph2b hold holdb chop chopb act actb tuning

* Clock phases start low
* The two legs of phase_gen wait for each other, and Newton finds no operating point through
* that loop at the cold corners. Every run starts with clk low, so its state is given here.
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0
+ v(xphase.set1b)={vdd} v(xphase.slow1)={vdd} v(xphase.del1b)={vdd}
+ v(xphase.set2b)=0 v(xphase.slow2)=0 v(xphase.del2b)=0 v(xphase.clkb)={vdd}

* Give the power-down nodes a DC path
* The first operating point holds the string and Cint at their lock, and at ss_cold it failed from
* the start of make tuned-fit ("Transient op failed, timestep too small" at node ibias) after it had
* passed from an earlier fit of the same locks. With 100 GOhm from every node to ground it passed,
* and the lock settled where it had (lift 0.1933 V). 100 GOhm draws at most 9 pA from a node at 0.9 V, against the SC resistor's
* 1.3 uA into x.
.options method=gear reltol=1e-3 rshunt=1e11
