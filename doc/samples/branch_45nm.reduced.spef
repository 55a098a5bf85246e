*SPEF "IEEE 1481-1998"
*DESIGN "branch_45nm"
*DATE "2026-12-20 12:27:51 UTC"
*VENDOR "jiffy-wire"
*PROGRAM "jiffy-wire write branch.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R --corner tt_0p70v_25c"
*VERSION "0.1.0 at commit 13a979f"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// reduced SPEF of tree branch at 45 nm: pi model from the RC admittance moments, *RC the Elmore delay
// each sink loaded by its pin capacitance from the Liberty of corner tt_0p70v_25c (INVx1_ASAP7_75t_R/A 0.614888 fF), because OpenSTA takes a pi model as the driver's whole load
// OpenSTA keeps this pi model for the rising output edge at max only; give it branch_45nm.tt_0p70v_25c.pi.tcl instead
// coupling capacitance 2Cc to the two neighbours is written to ground, as the model counts it with quiet neighbours

*R_NET branch 20.6902551
*DRIVER drv:Y
*CELL INVx1_ASAP7_75t_R
*C2_R1_C1 2.74391158 0.111153855 17.9463435
*LOADS
*RC load_east_end:A 2.36513301
*RC load_west_end:A 2.20251933
*END
