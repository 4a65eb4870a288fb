* csl_dffs_1: rising-edge D flip-flop, asynchronous active-low set
*
* csl_dffr_1 with the reset stage replaced by a set stage S = !SET_B,
* whose single legs pull both AOI outputs low, so M and Q go high:
*
* MB = !((CKB & D) | (CK & M) | (D & M) | S)
* SB = !((CLK & M) | (CKB & Q) | (M & Q) | S)
* M = !MB, Q = !SB
*
* The clock path, the consensus branches (D & M, M & Q) and the leg
* sizes are those of csl_dffr_1.
.SUBCKT csl_dffs_1 Q CLK D SET_B VDD GND SUB VBP
*.PININFO CLK:I D:I SET_B:I Q:O VDD:B GND:B SUB:B VBP:I

* Clock inverter, two unit currents
MP_CKB CKB VBP VDD VDD sg13_lv_pmos m=2 w=1.6u l=1.5u ng=2
MN_CKB_DIODE CKB CKB GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_CKB_CLK CKB CLK GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=2

* True clock of the master's hold legs
MP_CK CK VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_CK_DIODE CK CK GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_CK_CKB CK CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Set inverter
MP_S S VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_S_DIODE S S GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_S_SET S SET_B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Master AOI, with the set leg
MP_MB MB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_MB_DIODE MB MB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_MB_D0 MB D MA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CKB0 MA0 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_D1 MB D MA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CKB1 MA1 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_M0 MB M MB0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CK0 MB0 CK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_M1 MB M MB1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CK1 MB1 CK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_DC0 MB D MC0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_MC0 MC0 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_DC1 MB D MC1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_MC1 MC1 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_S MB S GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Master inverter
MP_M M VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_M_DIODE M M GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_M_MB M MB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Slave AOI, with the set leg
MP_SB SB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_SB_DIODE SB SB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_SB_Q0 SB Q SA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CKB0 SA0 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_Q1 SB Q SA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CKB1 SA1 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_QC0 SB Q SC0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_MC0 SC0 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_QC1 SB Q SC1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_MC1 SC1 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_M0 SB M SB0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CLK0 SB0 CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_M1 SB M SB1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_CLK1 SB1 CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_SB_S SB S GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Slave inverter, the output
MP_Q Q VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_Q_DIODE Q Q GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_Q_SB Q SB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* VBP capacitor in the widest free span of the PMOS band, which holds
* 0.73 um here. W is the PMOS finger limit.
MP_DCAP0 VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=730n ng=1
.ENDS
