# The ripple clocks are declared on the carry gates, so no later step may replace them. The
# clock inverter repair before the tree would otherwise swap each one for a copy beside its
# load, and the tree builder then crashes on the lost clock pin.
set carry_gates [get_cells -hierarchical *carry_gate]
if {[llength $carry_gates] != 16} {
    error "expected 16 carry gates, found [llength $carry_gates]"
}
set_dont_touch $carry_gates
