* a unit stage with no pull-down
.SUBCKT csl_inv_1 Y A VDD GND SUB VBP
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
.ENDS
