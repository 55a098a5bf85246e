${liberties}
read_verilog {${verilog}}
link_design ${module}
read_spef {${spef}}
puts "jiffy-wire: annotation report"
report_parasitic_annotation -report_unannotated
puts "jiffy-wire: end of report"
