${liberties}
read_verilog {${verilog}}
link_design ${module}
set_delay_calculator ${calculator}
${parasitics}${sdf_read}
${case_analysis}
# the reports below are read in ps and fF whatever the Liberty's units
set_cmd_units -time ps -capacitance fF -resistance kohm
set_input_transition ${slew_ps} [all_inputs]
puts "jiffy-wire: section annotation"
report_parasitic_annotation -report_unannotated
puts "jiffy-wire: section dcalc max"
report_dcalc -from ${input_pin} -to ${driver_pin} -max -digits ${digits}
puts "jiffy-wire: section dcalc min"
report_dcalc -from ${input_pin} -to ${driver_pin} -min -digits ${digits}
puts "jiffy-wire: section edges"
report_edges -from ${driver_pin} -digits ${digits}
puts "jiffy-wire: section limits"
report_check_types -max_capacitance -max_slew -violators
puts "jiffy-wire: section arrivals"
${arrivals}${sdf_report}
puts "jiffy-wire: end"
