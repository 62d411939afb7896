* Two-phase clock generator
.subckt phase_gen vdd vss clk ph1 ph1b ph2 ph2b

* Split clock
xclkb clkb clk vdd vss sg13g2_inv_1

* Phase 1 leg
* The nand waits for ph2b, the last node of the other leg, so the gap covers every output edge.
* An rppd and MIM delay of about 2.9 ns sets the gap. It replaces a chain of delay cells, whose
* many sequential edges cost more simulation time than the rest of the tuning loop.
xnand1 set1b clk ph2b vdd vss sg13g2_nand2_1
xdelayr1 set1b slow1 vss rppd w=0.5u l=77u ; 40k
xdelayc1 slow1 vss cap_cmim w=7u l=7u ; 74 fF, 2.9 ns gap with the buffer
xsquare1 del1b slow1 vdd vss sg13g2_buf_1
xdrive1 ph1 del1b vdd vss sg13g2_inv_2
xdrive1b ph1b ph1 vdd vss sg13g2_inv_2

* Phase 2 leg
xnand2 set2b clkb ph1b vdd vss sg13g2_nand2_1
xdelayr2 set2b slow2 vss rppd w=0.5u l=77u
xdelayc2 slow2 vss cap_cmim w=7u l=7u
xsquare2 del2b slow2 vdd vss sg13g2_buf_1
xdrive2 ph2 del2b vdd vss sg13g2_inv_2
xdrive2b ph2b ph2 vdd vss sg13g2_inv_2

* Wire and bottom-plate loads
xcp1 clkb vss cparasitic c=3f
xcp2 set1b vss cparasitic c=2f
xcp3 del1b vss cparasitic c=2f
xcp4 set2b vss cparasitic c=2f
xcp5 del2b vss cparasitic c=2f
xcp6 ph1 vss cparasitic c=5f
xcp7 ph1b vss cparasitic c=5f
xcp8 ph2 vss cparasitic c=5f
xcp9 ph2b vss cparasitic c=5f
xcp10 slow1 vss cparasitic c=7f
xcp11 slow2 vss cparasitic c=7f
.ends phase_gen
