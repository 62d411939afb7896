* Two-phase clock generator
.subckt phase_gen vdd vss clk ph1 ph1b ph2 ph2b

* Split clock
xclkb clkb clk vdd vss sg13g2_inv_1

* Phase 1 leg
* The nand waits for ph2b, the last node of the other leg, so the gap covers every output edge.
* Four slow delay cells set a gap of about 2 ns, because one cell gives only 0.4 ns.
xnand1 set1b clk ph2b vdd vss sg13g2_nand2_1
xdelay1a set1d1 set1b vdd vss sg13g2_dlygate4sd3_1
xdelay1b set1d2 set1d1 vdd vss sg13g2_dlygate4sd3_1
xdelay1c set1d3 set1d2 vdd vss sg13g2_dlygate4sd3_1
xdelay1d del1b set1d3 vdd vss sg13g2_dlygate4sd3_1
xdrive1 ph1 del1b vdd vss sg13g2_inv_2
xdrive1b ph1b ph1 vdd vss sg13g2_inv_2

* Phase 2 leg
xnand2 set2b clkb ph1b vdd vss sg13g2_nand2_1
xdelay2a set2d1 set2b vdd vss sg13g2_dlygate4sd3_1
xdelay2b set2d2 set2d1 vdd vss sg13g2_dlygate4sd3_1
xdelay2c set2d3 set2d2 vdd vss sg13g2_dlygate4sd3_1
xdelay2d del2b set2d3 vdd vss sg13g2_dlygate4sd3_1
xdrive2 ph2 del2b vdd vss sg13g2_inv_2
xdrive2b ph2b ph2 vdd vss sg13g2_inv_2

* Wire loads
xcp1 clkb vss cparasitic c=3f
xcp2 set1b vss cparasitic c=2f
xcp3 del1b vss cparasitic c=2f
xcp4 set2b vss cparasitic c=2f
xcp5 del2b vss cparasitic c=2f
xcp6 ph1 vss cparasitic c=5f
xcp7 ph1b vss cparasitic c=5f
xcp8 ph2 vss cparasitic c=5f
xcp9 ph2b vss cparasitic c=5f
.ends phase_gen
