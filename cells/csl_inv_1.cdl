* csl_inv_1: one CSL stage, Y = !A
*
* MN_IN against MN_DIODE gives Gv = 1.68 / 0.42 = 4 at equal length.
.SUBCKT csl_inv_1 Y A VDD GND SUB VBP
*.PININFO A:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=420n l=130n ng=1
MN_IN Y A GND SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
.ENDS
