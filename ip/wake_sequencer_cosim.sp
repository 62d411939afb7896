* Wake-up sequencer, Icarus co-simulation
.subckt wake_sequencer vdd vss clk en en_fast wc0 wc1 wc2 wc3 wc4 wc5 bias_en hold chop ready

* Sense the inputs at half supply
ainputs [clk en en_fast start wc5 wc4 wc3 wc2 wc1 wc0] [dclk den den_fast dstart dwc5 dwc4 dwc3 dwc2 dwc1 dwc0] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Give the clear an edge at power-on
* Icarus sets every input to 0 before its processes start, so a clear that starts low brings no
* falling edge and the registers stay unknown, while a kit flip-flop is held by the level. The
* clear input is therefore held high for the first 1 ns and then follows en_fast.
vstart start vss pwl(0 {vdd} 1n {vdd} 1.1n 0)
aclear [den_fast dstart] dclear anyhigh
.model anyhigh d_or rise_delay=100p fall_delay=100p

* Run the RTL in Icarus
* Vector pins go most significant bit first, and outputs follow the declaration order.
asequencer [dclk den dclear dwc5 dwc4 dwc3 dwc2 dwc1 dwc0] [dbias_en dhold dready dchop] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

* Drive the outputs rail to rail
aoutputs [dbias_en dhold dready dchop] [bias_en hold ready chop] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends wake_sequencer
