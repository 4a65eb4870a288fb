* csl_inv_1 stand-in for the netlist check
.subckt csl_inv_1 A
.ends csl_inv_1
