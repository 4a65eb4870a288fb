* Inverter stage whose two pull-down legs differ in width
.SUBCKT csl_mixed Y A B VDD GND SUB VBP
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=420n l=130n ng=1
MN_A Y A GND SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_B Y B GND SUB sg13_lv_nmos m=1 w=840n l=130n ng=1
MP_Z Z VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MN_Z_DIODE Z Z GND SUB sg13_lv_nmos m=1 w=420n l=130n ng=1
MN_Z Z Y GND SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
.ENDS
