* zamtune filter top level
.subckt zamtune vdd vss inp inn outp outn vcm ibias clk en wc0 wc1 wc2 wc3 wc4 wc5 ready

* Gate the clock
* In power-down only this cell's input toggles, so the flip-flops and phases draw nothing. The
* gate follows bias_en, which stays high after en falls until the sequencer has taken the hold on
* the next rising clock edge.
xclkgate clkg clk bias_en vdd vss sg13g2_and2_1

* Sequencer
xsequencer vdd vss clkg en en_fast wc0 wc1 wc2 wc3 wc4 wc5 bias_en_raw hold_raw chop_raw ready_raw wake_sequencer

* Delay the hold and bias_en
* The sequencer moves both on a rising clock edge. About 30 ns later the vc_int sawtooth crosses
* its mean, so the hold is taken and released there. bias_en takes the same delay, so that it
* rises with the same timing at enable.
xholddelayr hold_raw hold_slow vss rppd w=0.5u l=154u ; 80k
xholddelayc hold_slow vss cap_cmim w=18.26u l=18.26u ; 0.5 pF, 28 ns to the buffer threshold
xholdsquare hold_late hold_slow vdd vss sg13g2_buf_1
xbiasdelayr bias_en_raw bias_slow vss rppd w=0.5u l=154u ; as the hold delay
xbiasdelayc bias_slow vss cap_cmim w=18.26u l=18.26u
xbiassquare bias_late bias_slow vdd vss sg13g2_buf_1

* Force power-down without a clock
* The sequencer takes the hold only on a clock edge. If the clock stops as en falls, or is absent
* at power-on, en_slow (en through 400k and 2 pF, about 0.55 us to the buffer threshold at tt and
* over 0.35 us at every corner) forces the hold and turns the biases off. With the clock running
* the sequencer has taken the hold within one period, before en_slow arrives. en_fast rises with en,
* so the biases are not delayed at enable.
xenr1 en en_mid vss rppd w=0.5u l=385u ; 200k
xenr2 en_mid en_rc vss rppd w=0.5u l=385u ; 200k
xenc en_rc vss cap_cmim w=36.5u l=36.5u ; 2 pF
xensquare en_slow en_rc vdd vss sg13g2_buf_1
xenfast en_fast en en_slow vdd vss sg13g2_or2_1

* Order the hold and the biases
* hold_any is hold_late, or high while en_slow is low. The biases fall only once hold_any is high,
* so a mismatch between the two delays cannot turn the OTA off with x still connected.
xholdlateb hold_lateb hold_late vdd vss sg13g2_inv_1
xholdany hold_any hold_lateb en_slow vdd vss sg13g2_nand2_1
xbiasgate bias_gate bias_late en_fast vdd vss sg13g2_nand2_1
xbiasany bias_any hold_any bias_gate vdd vss sg13g2_nand2_1

* Buffer the control outputs
xbufbias bias_en bias_any vdd vss sg13g2_buf_1
xbufhold hold hold_any vdd vss sg13g2_buf_1
xinvhold holdb hold_any vdd vss sg13g2_inv_1
xbufchop chop chop_raw vdd vss sg13g2_buf_1
xinvchop chopb chop_raw vdd vss sg13g2_inv_1
xbufready ready ready_raw vdd vss sg13g2_buf_2

* Biases and clock phases
xbias vdd vss ibias bias_en vcm vbn vbp vbc vbo vdp vdn vsp vsn act actb bias_gen
xphase vdd vss clkg ph1 ph1b ph2 ph2b phase_gen

* Filter and master tuning
xladder vdd vss inp inn outp outn vc vcm vbn vbp vbc ladder
xtuning vdd vss vc vc_int vcm vbn vbp vbc vbo vdp vdn vsp vsn ph1 ph1b ph2 ph2b hold holdb chop chopb act actb tuning

* Wire loads
xwclkg clkg vss cparasitic c=5f
xwvc vc vss cparasitic c=10f
xwvcm vcm vss cparasitic c=20f
xwvbn vbn vss cparasitic c=10f
xwvbp vbp vss cparasitic c=10f
xwvbc vbc vss cparasitic c=10f
xwhold hold vss cparasitic c=3f
xwholdb holdb vss cparasitic c=3f
xwchop chop vss cparasitic c=3f
xwchopb chopb vss cparasitic c=3f
xwbias bias_en vss cparasitic c=3f
xwholdlate hold_late vss cparasitic c=2f
xwbiaslate bias_late vss cparasitic c=2f
xwenrc en_rc vss cparasitic c=2f
xwenslow en_slow vss cparasitic c=2f
xwenfast en_fast vss cparasitic c=2f
xwholdany hold_any vss cparasitic c=2f
xwbiasany bias_any vss cparasitic c=2f
.ends zamtune
