${comment}
set here [file dirname [file normalize [info script]]]
read_liberty [file join $$here {${liberty}}]
read_verilog [file join $$here {${verilog}}]
link_design ${module}
set_delay_calculator ${calculator}
${parasitics}
set_cmd_units -time ps -capacitance fF -resistance kohm
set_input_transition ${slew_ps} [all_inputs]

puts {${title}}
${arrivals}
puts {${end}}
