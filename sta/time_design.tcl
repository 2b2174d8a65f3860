# ELVT_LIBERTY and ELVT_NETLIST name the library and the mapped netlist
foreach name {ELVT_LIBERTY ELVT_NETLIST} {
    if {![info exists ::env($name)]} {
        puts "ERROR: $name is not set"
        exit 1
    }
}
read_liberty $::env(ELVT_LIBERTY)
read_verilog $::env(ELVT_NETLIST)
link_design design
create_clock -name clock -period 2.0
set_input_delay 0.0 -clock clock [all_inputs]
set_output_delay 0.0 -clock clock [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators
