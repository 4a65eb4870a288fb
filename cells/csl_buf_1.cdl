* csl_buf_1: a unit stage into a double stage, X = A
*
* The double output stage drives the CLK pins of two csl_dffr_1 or a
* fan-out of eight. A triple or quadruple output stage was slower on the
* edge where the unit stage charges its wider inputs, and faster only for
* loads beyond those (a schematic run at ss, 1.08 V, -40 C with the loads
* of benches/drive.sp).
.SUBCKT csl_buf_1 X A VDD GND SUB VBP
*.PININFO A:I X:O VDD:B GND:B SUB:B VBP:I

* Input stage, unit current
MP_XB XB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_XB_DIODE XB XB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_XB_A XB A GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Output stage, two unit currents
MP_X X VBP VDD VDD sg13_lv_pmos m=2 w=1.6u l=1.5u ng=2
MN_X_DIODE X X GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_X_XB X XB GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=2
.ENDS
