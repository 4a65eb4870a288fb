* csl_edff_1: rising-edge D flip-flop with an enable mux
*
* DE high loads D at the rising CLK edge, DE low keeps Q. The mux is an
* AOI stage on D and Q, XB = !((DE & D) | (DEB & Q)), with DEB = !DE
* from a unit stage. The master latches XB, so its AOI output M carries
* the muxed data itself and no inverter of XB is needed:
*
* M = !((CKB & XB) | (CK & MN) | (XB & MN)), MN = !M
* SB = !((CLK & M) | (CKB & Q) | (M & Q)), Q = !SB
*
* XB & MN is the master's consensus branch on the muxed data. Q reaches
* XB one stage after it changes, three after CLK, so XB moves only after
* CK has shut the master. The PMOS band has no span free for a VBP
* capacitor.
.SUBCKT csl_edff_1 Q CLK D DE VDD GND SUB VBP
*.PININFO CLK:I D:I DE:I Q:O VDD:B GND:B SUB:B VBP:I

* Clock inverter, two unit currents
MP_CKB CKB VBP VDD VDD sg13_lv_pmos m=2 w=1.6u l=1.5u ng=2
MN_CKB_DIODE CKB CKB GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_CKB_CLK CKB CLK GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=2

* True clock of the master's hold legs
MP_CK CK VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_CK_DIODE CK CK GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_CK_CKB CK CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Enable inverter
MP_DEB DEB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_DEB_DIODE DEB DEB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_DEB_DE DEB DE GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Enable mux, the inverted muxed data
MP_XB XB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_XB_DIODE XB XB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_XB_DE0DA XB DE DA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_D0DA DA0 D GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_DE1DA XB DE DA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_D1DA DA1 D GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_DEB0QA XB DEB QA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_Q0QA QA0 Q GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_DEB1QA XB DEB QA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_XB_Q1QA QA1 Q GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Master AOI, the muxed data
MP_M M VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_M_DIODE M M GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_M_XB0MA M XB MA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_CKB0MA MA0 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_XB1MA M XB MA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_CKB1MA MA1 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_MN0MB M MN MB0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_CK0MB MB0 CK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_MN1MB M MN MB1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_CK1MB MB1 CK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_XB0MC M XB MC0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_MN0MC MC0 MN GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_XB1MC M XB MC1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_MN1MC MC1 MN GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Master inverter
MP_MN MN VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_MN_DIODE MN MN GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_MN_M MN M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Slave AOI
MP_SB SB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_SB_DIODE SB SB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_SB_Q0SA SB Q SA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CKB0SA SA0 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_Q1SA SB Q SA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CKB1SA SA1 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_Q0SC SB Q SC0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_M0SC SC0 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_Q1SC SB Q SC1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_M1SC SC1 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_M0SB SB M SB0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CLK0SB SB0 CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_M1SB SB M SB1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CLK1SB SB1 CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Slave inverter, the output
MP_Q Q VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_Q_DIODE Q Q GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_Q_SB Q SB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
.ENDS
