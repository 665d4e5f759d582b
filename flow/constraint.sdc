current_design power_control

# CLOCKS
# The clk port carries the counter's clock, which the product takes from the chip's clk through
# six delay buffers. The virtual clock strobe is that undelayed clk, on which the comparator and
# the trigger's driver run. It leads the port by 1.8 ns, the buffers' delay at the fast corner,
# which leaves reached the least time.
set period 20.0
set strobe_lead 1.8

create_clock -name clk -period $period [get_ports clk]
create_clock -name strobe -period $period \
    -waveform [list [expr {$period - $strobe_lead}] [expr {1.5 * $period - $strobe_lead}]]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {rst_n trigger reached rf_en}]
set_load 0.01 [all_outputs]

# SYNCHRONOUS INPUTS
# The comparator's latch is valid 0.45 ns after the strobe and holds until the next one.
set_input_delay -clock strobe -max 0.45 [get_ports reached]
set_input_delay -clock strobe -min 0.0 [get_ports reached]

# trigger is launched on the falling edge of the undelayed clk. 1 ns is allowed for its driver.
set_input_delay -clock strobe -clock_fall -max 1.0 [get_ports trigger]
set_input_delay -clock strobe -clock_fall -min 0.0 [get_ports trigger]

# ASYNCHRONOUS INPUTS
# rf_en enters the two-flop synchroniser and rst_n only clears registers, so both carry no
# clock. The first edge after reset can change only rf_meta, whose input is synchronised anyway,
# so a release near an edge is safe. Both are held to one period without hold checks so that a
# long route still shows.
set_max_delay -ignore_clock_latency $period -from [get_ports {rf_en rst_n}]
set_false_path -hold -from [get_ports {rf_en rst_n}]

# OUTPUTS
# The code lines are judged at the next strobe. The product's co-simulation delays every output by
# 2.3 ns from the clock port, tree included, and its benches hold the settling within the rest of
# the period, so that delay is the bound here.
set_max_delay 2.3 -from [get_clocks clk] -to [get_ports {code[*]}]

# clear's rise comes from trigger, and the detector's reset is timed from that rise. Its fall and
# the status outputs are read no earlier than the next strobe.
set_max_delay 10.0 -from [get_clocks clk] -to [get_ports {clear locked search}]

# The code lines fall, locked falls and clear rises straight from trigger. The port then has 12 to
# 14 ns to fall before the capture edge, and the co-simulation delays these edges by 2.3 ns, so
# each is held to 2 ns after the driver's 1 ns.
set_max_delay 3.0 -from [get_ports trigger] -to [get_ports {code[*] clear locked}]
