$cell dc levels at $corner
.include $models
.include $netlist
.temp $temp
* abstol at 0.1 nA, looser than the default, lets the operating point of the
* SLVT NAND2x2 converge at -40 C, where gmin and source stepping fail. The
* transient decks' 1 Tohm shunt at every node is left out, because the VDD
* current here is the leakage, and the shunts of the extracted nodes drew up
* to 3.5 times the leakage at -40 C
.options reltol=1e-4 abstol=1e-10
vvdd vdd 0 $vdd
vvss vss 0 0
$sources
xdut $ports $cell
.control
set numdgt=10
$vectors
.endc
.end
