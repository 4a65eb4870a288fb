* csl_dffr_1 stand-in for the netlist check
.subckt csl_dffr_1 A
.ends csl_dffr_1
