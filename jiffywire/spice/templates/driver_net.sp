jiffy-wire driver net ${net}: ${driver} into tree ${tree} at ${node_nm} nm, input ${edge} at ${slew_ps} ps, ${form}, ${corner}
.include ${header}
.include ${netlist}
${sink_netlist}
* abstol at 0.1 nA lets the operating point of the SLVT cells converge at
* -40 C, as in the characteriser's decks. rshunt puts 1 Tohm from every node
* to ground: with the models' gate tunnelling on (igcmod=1), Newton can fail
* at the driver's first stage ("timestep too small, initial timepoint" at
* xdrv.n_m0_d) or stop on a false point that no supply feeds, and raising
* itl1 finds that false point. The shunt moved no delay of the bench by more
* than 1e-3 of its bound (doc/nets.rst, operating point)
.options reltol=1e-4 abstol=1e-10 rshunt=1e12
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}
vin in 0 pwl(0 ${start_v} ${ramp_start} ${start_v} ${ramp_end} ${end_v})
xdrv ${driver_ports} ${driver}
${wire_model}
${ladder}
${sinks}

* the run stops once the input has finished and every sink lies within the
* settle share of its final rail
bsettled settled 0 v=(time > ${ramp_end}) * ${settle_test}

.control
set numdgt=10
stop when v(settled) > 0.5
tran ${step} ${stop_time} 0 ${max_step}
${measures}
let end_time = time[length(time) - 1]
print ${results} end_time
.endc
.end
