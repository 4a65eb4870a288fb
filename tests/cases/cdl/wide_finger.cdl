* csl_inv_1 at two unit currents with its input in one finger wider than the NMOS band
.SUBCKT csl_inv_1 Y A VDD GND SUB VBP
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=2 w=1.6u l=1.5u ng=2
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_IN Y A GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=1
.ENDS
