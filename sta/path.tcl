# ibra timed path
# The environment names the Liberty files (PATH_LIBERTY, separated by spaces), the netlist, the input
# slew in ps and the end load in fF.
foreach library [split $::env(PATH_LIBERTY) " "] {
    read_liberty $library
}
read_verilog $::env(PATH_NETLIST)
link_design path

# drive the input and load the end
set_input_transition $::env(PATH_SLEW) [get_ports in]
set_load $::env(PATH_LOAD) [get_ports out]

# report both edges of the input
report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -format full -digits 4
report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -format full -digits 4
