* csl_nand2_1 with one device name written twice
.SUBCKT csl_nand2_1 Y A B VDD GND SUB VBP
*.PININFO A:I B:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_IN_A0 Y A X0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_IN_B0 X0 B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_IN_A0 Y A X1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_IN_B1 X1 B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
.ENDS
