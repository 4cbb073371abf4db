# Times every output of the mapped test design from the rising clock edge, in the library's units.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# The clock is propagated, so that its pins see the port's slew and not an ideal edge.
create_clock -name $::env(CLOCK) -period $::env(PERIOD) [get_ports $::env(CLOCK)]
set_propagated_clock [all_clocks]
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]

# one report for each output and edge
set count 0
foreach object [all_outputs] {
    set port [get_full_name $object]
    foreach edge {rise fall} {
        puts "nipcharge path $port $edge"
        report_checks -${edge}_to [get_ports $port] -unconstrained -path_delay max -format json
        incr count
    }
}
puts "nipcharge paths done $count"
