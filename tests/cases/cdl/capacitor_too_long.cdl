* Two inverter stages with a VBP capacitor longer than any free span of the PMOS band
.SUBCKT csl_buf_cap X A VDD GND SUB VBP
MP_Y Y VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_Y_DIODE Y Y GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_Y_A Y A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_X X VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_X_DIODE X X GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_X_Y X Y GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MP_DCAP VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=20u ng=1
.ENDS
