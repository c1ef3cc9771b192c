# Arrival at y with z on three loads, for tests/opensta_outputs.rs
read_liberty $::env(CASE_LIBERTY)
read_verilog $::env(CASE_NETLIST)
link_design top
set_input_transition 5 [get_ports a]
set_load 1 [get_ports y]
foreach load {1 5.5 10} {
    set_load $load [get_ports z]
    puts "z load $load"
    report_checks -rise_to [get_ports y] -unconstrained -format full -digits 3
}
