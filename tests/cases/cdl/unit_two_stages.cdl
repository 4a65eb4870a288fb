* a unit stage of two stages
.SUBCKT csl_inv_1 X A VDD GND SUB VBP

MP_XB XB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_XB_DIODE XB XB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_XB_A XB A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

MP_X X VBP VDD VDD sg13_lv_pmos m=2 w=1.6u l=1.5u ng=2
MN_X_DIODE X X GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_X_XB X XB GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=2
.ENDS
