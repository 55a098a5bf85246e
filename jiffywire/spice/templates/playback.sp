jiffy-wire playback: ${what}
* Thevenin driver: a ${slew_ps} ps (10 to 90%) linear ramp behind ${resistance} ohm
vsrc src 0 pwl(0 0 ${ramp} 1)
rdrive src ${drive} ${resistance}
${network}

.options method=gear reltol=1e-4
.control
set numdgt=15
tran ${tmax} ${tstop} 0 ${tmax}
${measures}
print ${results}
.endc
.end
