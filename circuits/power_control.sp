* power_control
.subckt power_control clk rst_n trigger reached rf_en code0 code1 code2 search locked clear vdd18 vss

* INPUTS
* Only reached comes from an analog block, so only it sees a kit input cell. The other inputs are
* pins, read by the bridge as they arrive.
xireached reached vss vss vdd18 vdd18 reached_b sky130_fd_sc_hd__buf_2

* COUNTER CLOCK
* The counter runs on clk delayed by six delay buffers, about 2.3 ns at tt (1.8 ns at fast_cold,
* 3.2 ns at slow_cold). The comparator strobes on the undelayed rising edge, so its latch is valid
* before the counter reads it, and the code still changes early in the period.
xclk1  clk         vss vss vdd18 vdd18 clk_delay1  sky130_fd_sc_hd__clkdlybuf4s50_1
xclk2  clk_delay1  vss vss vdd18 vdd18 clk_delay2  sky130_fd_sc_hd__clkdlybuf4s50_1
xclk3  clk_delay2  vss vss vdd18 vdd18 clk_delay3  sky130_fd_sc_hd__clkdlybuf4s50_1
xclk4  clk_delay3  vss vss vdd18 vdd18 clk_delay4  sky130_fd_sc_hd__clkdlybuf4s50_1
xclk5  clk_delay4  vss vss vdd18 vdd18 clk_delay5  sky130_fd_sc_hd__clkdlybuf4s50_1
xclk6  clk_delay5  vss vss vdd18 vdd18 counter_clk sky130_fd_sc_hd__clkdlybuf4s50_1

* One threshold, because a gap between in_low and in_high gives an unknown state, and an unknown
* clk gives Icarus extra edges.
aadc [counter_clk rst_n trigger reached_b rf_en] [clk_d rst_n_d trigger_d reached_d rf_en_d] pc_adc
.model pc_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* LOGIC
* inputs then outputs in declaration order, code most significant bit first
* The outputs lag by the flow's slow-corner figure from the clock port to the code outputs (clock
* tree, clock to output and the output gate, 2.29 ns), at every corner.
apc [clk_d rst_n_d trigger_d reached_d rf_en_d] [code2_d code1_d code0_d search_d locked_d clear_d] pc_rtl
.model pc_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/power_control.vvp"] delay=2.3n

adac [code2_d code1_d code0_d search_d locked_d clear_d] [code2_v code1_v code0_v search_v locked_v clear_v] pc_dac
.model pc_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-12 t_rise=50p t_fall=50p

* CODE LINES
* Each bit turns off at once and turns on about 0.5 ns later (and2 with a copy through two delay
* cells), so a carry never passes through a higher code. A buf_8 drives each line's decoupling MIM
* (up to 1 pF) and its gate resistors. With the and2_4 alone, bit 2's line took 10.8 ns to half
* rail at slow_cold, and 4.4 ns with the buf_8. A buf_16 took 1.4 ns but made the whole-circuit
* transient about four times slower, for a reason not found.
xc0d1 code0_v  vss vss vdd18 vdd18 code0_d1 sky130_fd_sc_hd__dlygate4sd3_1
xc0d2 code0_d1 vss vss vdd18 vdd18 code0_d2 sky130_fd_sc_hd__dlygate4sd3_1
xc0g  code0_v code0_d2 vss vss vdd18 vdd18 code0_gated sky130_fd_sc_hd__and2_4
xc0b  code0_gated vss vss vdd18 vdd18 code0 sky130_fd_sc_hd__buf_8

xc1d1 code1_v  vss vss vdd18 vdd18 code1_d1 sky130_fd_sc_hd__dlygate4sd3_1
xc1d2 code1_d1 vss vss vdd18 vdd18 code1_d2 sky130_fd_sc_hd__dlygate4sd3_1
xc1g  code1_v code1_d2 vss vss vdd18 vdd18 code1_gated sky130_fd_sc_hd__and2_4
xc1b  code1_gated vss vss vdd18 vdd18 code1 sky130_fd_sc_hd__buf_8

xc2d1 code2_v  vss vss vdd18 vdd18 code2_d1 sky130_fd_sc_hd__dlygate4sd3_1
xc2d2 code2_d1 vss vss vdd18 vdd18 code2_d2 sky130_fd_sc_hd__dlygate4sd3_1
xc2g  code2_v code2_d2 vss vss vdd18 vdd18 code2_gated sky130_fd_sc_hd__and2_4
xc2b  code2_gated vss vss vdd18 vdd18 code2 sky130_fd_sc_hd__buf_8

* STATUS
xosearch search_v vss vss vdd18 vdd18 search sky130_fd_sc_hd__buf_1
xolocked locked_v vss vss vdd18 vdd18 locked sky130_fd_sc_hd__buf_2
xoclear  clear_v  vss vss vdd18 vdd18 clear  sky130_fd_sc_hd__buf_1

.ends power_control
