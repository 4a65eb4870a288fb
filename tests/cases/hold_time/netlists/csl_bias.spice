* csl_bias stand-in for the netlist check
.subckt csl_bias A
.ends csl_bias
