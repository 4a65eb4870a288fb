* double_by_fingers
.SUBCKT csl_inv_2 Y A VDD GND SUB VBP
*.PININFO A:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=3.2u l=1.5u ng=4
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_IN Y A GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=2
.ENDS
