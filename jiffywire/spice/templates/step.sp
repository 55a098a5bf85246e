jiffy-wire step reference: tree ${tree} at ${node_nm} nm, ${sections} pi sections per piece
${wire_model}
${ladder}
vstep ${root} 0 pwl(0 0 1f 1)

.options method=gear reltol=1e-4
.control
set numdgt=15
tran ${tmax} ${tstop} 0 ${tmax}
${measures}
print ${results}
.endc
.end
