# ibra timed path
# The environment names the Liberty files (PATH_LIBERTY, separated by spaces), the netlist and its
# module, the input and output ports, the input slew in ps, the end load in fF and the nets whose
# load is reported (PATH_NETS, separated by spaces).
foreach library [split $::env(PATH_LIBERTY) " "] {
    read_liberty $library
}
read_verilog $::env(PATH_NETLIST)
link_design $::env(PATH_MODULE)

# drive the input and load the end
set input [get_ports $::env(PATH_INPUT)]
set output [get_ports $::env(PATH_OUTPUT)]
set_input_transition $::env(PATH_SLEW) $input
set_load $::env(PATH_LOAD) $output

# report both edges of the input, then the load on each net named
report_checks -rise_from $input -to $output -unconstrained -format full -digits 4
report_checks -fall_from $input -to $output -unconstrained -format full -digits 4
foreach net [split $::env(PATH_NETS) " "] {
    if {$net ne ""} {
        report_net -digits 4 $net
    }
}
