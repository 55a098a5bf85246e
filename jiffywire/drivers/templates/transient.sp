$cell $pin to $output, input $edge, slew $slew_ps ps, load $load_ff fF at $corner
.include $models
.include $netlist
.temp $temp
* abstol at 0.1 nA, looser than the default, lets the operating point of the
* SLVT NAND2x2 converge at -40 C, where gmin and source stepping fail. The
* 1 Tohm shunt at every node is the driver-net decks' (doc/nets.rst,
* operating point), so that both reach the same operating point
.options reltol=1e-4 abstol=1e-10 rshunt=1e12
vvdd vdd 0 $vdd
vvss vss 0 0
$sides
vin $pin 0 pwl(0 $start_v $ramp_start $start_v $ramp_end $end_v)
xdut $ports $cell
cload $output 0 $load

* the run stops once the input has finished and the output lies within
* the settle share of its final rail
bsettled settled 0 v=(time > $ramp_end) * ($settle_test)

.control
set numdgt=10
stop when v(settled) > 0.5
tran $step $stop_time 0 $max_step
meas tran cell_delay trig v($pin) val=$input_mid $input_edge=1 targ v($output) val=$output_mid $output_edge=1
meas tran transition trig v($output) val=$slew_first $output_edge=1 targ v($output) val=$slew_second $output_edge=1
meas tran input_charge integ i(vin)
meas tran supply_charge integ i(vvdd)
let end_time = time[length(time) - 1]
let end_output = v($output)[length(time) - 1]
print cell_delay transition input_charge supply_charge end_time end_output
.endc
.end
