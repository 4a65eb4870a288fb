* csl_bias with a mirror finger taller than the NMOS band
.SUBCKT csl_bias IREF VDD GND SUB VBP
MN_REF IREF IREF GND SUB sg13_lv_nmos m=1 w=1.68u l=2u ng=1
MN_MIR VBP IREF GND SUB sg13_lv_nmos m=1 w=2u l=2u ng=1
MP_BIAS VBP VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MP_CAP VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=170n ng=1
.ENDS
