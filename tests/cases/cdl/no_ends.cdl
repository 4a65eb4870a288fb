* csl_inv_1 without its closing line
.SUBCKT csl_inv_1 Y A VDD GND SUB VBP
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=420n l=130n ng=1
MN_IN Y A GND SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
