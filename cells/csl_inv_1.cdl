* csl_inv_1: one CSL stage, Y = !A
*
* MN_IN against MN_DIODE gives Gv = 1.56 / 0.30 = 5.2 at equal length.
* The diode is as narrow as a contacted finger can be, and it stays at the
* input device's length because the kit's NMOS threshold falls with length
* (a longer, weaker diode sits under the input's threshold and VOL rises).
* Both are 0.26 um long, which halves the threshold mismatch of a 0.13 um
* pair by area, and MP_SRC carries 8 uA in two fingers, which raises NM_H.
.SUBCKT csl_inv_1 Y A VDD GND SUB VBP
*.PININFO A:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_IN Y A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
.ENDS
