* csl_inv_1 whose MP_SRC gate is on GND instead of VBP
.SUBCKT csl_inv_1 Y A VDD GND SUB VBP
*.PININFO A:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y GND VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_IN Y A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
.ENDS
