jiffy-wire moment reference: tree ${tree} at ${node_nm} nm, ${sections} pi sections per piece
${wire_model}
${ladder}
vac ${root} 0 dc 0 ac 1

.control
set numdgt=15
${sweeps}
.endc
.end
