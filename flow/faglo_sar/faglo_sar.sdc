# FAGLO calibration SAR constraints

set clk_period 1000.0
set io_max [expr {0.2 * $clk_period}]
set io_min [expr {0.05 * $clk_period}]

# Define the 1 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]

# Declare the comparator strobe
# cmp_clk is busy AND NOT clk, so it is clk inverted behind a gate.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert \
    [get_ports cmp_clk]

# Drive the inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Time the comparator decision as a half-cycle path
# The StrongARM is strobed from the falling edge of clk and its SR latch holds cmp until the
# next strobe, so cmp is launched by the falling edge and captured by the next rising edge.
# 200 ns covers the slowest decision in doc/records/crossings.txt, 143 ns at ss_cold and 3.6 V.
set_input_delay -clock clk -clock_fall -max 200.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Constrain the reset and the trim load against clk
# trim_load and trim_in are held steady from before the release of rst_n until cal_done, so
# timing them as synchronous inputs only adds margin.
set_input_delay -clock clk -max $io_max [get_ports {rst_n trim_load trim_in[*]}]
set_input_delay -clock clk -min $io_min [get_ports {rst_n trim_load trim_in[*]}]

# Leave pd untimed
# pd sets the two sleep flops without a clock and its release is taken up by them as in a
# reset synchroniser, because the second flop's input is already high when the set lets go.
# The flops that read sleep can meet its rise at any time, and the edges after it see sleep
# steady and overwrite them, so a timing check on that path would guard nothing. pd also
# enables the clock gate, whose latch takes it only while clk is low, so a fall of pd close to
# a rising edge at worst holds that edge back from every flop at once.
set_false_path -from [get_ports pd]

# Constrain the trim word, cal_done, search and sleep against clk
set_output_delay -clock clk -max $io_max [get_ports {trim[*] cal_done search sleep}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] cal_done search sleep}]

# Load each output with its level shifter
# A faglo_level_up input is about 12 fF of gates, and 8 fF is left for its route. cmp_clk is a
# clock source, on which OpenSTA times no output delay, so it gets the load alone.
set_load 0.02 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
