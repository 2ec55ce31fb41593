# homtrap_logic timing constraints

# clocks
create_clock -name clk -period 20 [get_ports clk]

# count_clk is the slicer's toggle output, half the period of the fastest ring at the fast
# corner with margin.
create_clock -name count_clk -period 5 [get_ports count_clk]

# Ripple stages. Stage i toggles on the rising edge of the carry below it, so each carry is
# the one below divided by 2. The clocks sit on the inverter after each register (carry_gate),
# because a generated clock on the register's own output stops the clock tree builder.
set ripple_clocks {}
set ripple_source [get_ports count_clk]
for {set stage 0} {$stage < 16} {incr stage} {
    set carry_pin [get_pins "counter.stage\\\[$stage\\\].carry_gate/Y"]
    set name count_carry[expr {$stage + 1}]
    create_generated_clock -name $name -source $ripple_source -divide_by 2 $carry_pin
    lappend ripple_clocks $name
    set ripple_source $carry_pin
}

# Timing exceptions. The window samples the count four clk cycles after en falls, when the
# ring has stopped and the ripple has settled, so the counter reaches clk without a
# synchroniser and none of its paths into clk are timed.
set_false_path -from [get_clocks [concat count_clk $ripple_clocks]] -to [get_clocks clk]

# clear is the only clk signal that reaches the counter, and it resets the stages
# asynchronously. It changes only while count_clk is static (it rises after the settle cycles
# and falls with en, at least 1.6 ns before the ring's first edge), so its recovery and removal
# against the ripple clocks are not timed. Left in, they would be padded for nothing.
set_false_path -from [get_clocks clk] -to [get_clocks [concat count_clk $ripple_clocks]]

# ports, loads in pF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The firmware's registers run on clk, so each side of a port gets half the period, and the far
# register's clock-to-output time is taken as 1 ns at least. en, sel and clear go to the analog
# core, which has no clocked receiver, and take the same budget.
set_input_delay  -clock clk -max 10.0 [all_inputs -no_clocks]
set_input_delay  -clock clk -min 1.0  [all_inputs -no_clocks]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# 5% on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
