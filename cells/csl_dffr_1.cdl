* csl_dffr_1: rising-edge D flip-flop, asynchronous active-low reset
*
* Six CSL stages: the clock inverter (CKB), the reset inverter (R), the
* master AOI (MB) with its inverter (M), and the slave AOI (SB) with its
* inverter (Q). Reset is the parallel branch on the two inverter stages,
* M = !(MB | R) and Q = !(SB | R), not RESET_B in series in the AOI
* stacks. In series every AOI stack is three devices deep, so each device
* grows to three times 1.56 um and each AOI to seven devices (21 fingers),
* with five input nets and a contacted inner node across it, which the
* four routing tracks over an AOI cannot carry. The parallel form keeps
* the AOI stacks at two and costs one more stage (one more MP_SRC).
*
* MB = !((CKB & D) | (CLK & M) | (D & M))
* SB = !((CLK & M) | (CKB & Q) | (M & Q))
* D & M and M & Q are the consensus branches, which conduct through the
* gap between CLK falling and CKB rising.
*
* Every two-deep branch is two legs of 1.56 um devices, so each leg has
* half the beta of one 1.56 um device and the pair has its full beta.
* Against the 0.30 um diode this gives Gv = 5.2 for every network. The
* legs' series nodes are kept apart, as in the layout.
.SUBCKT csl_dffr_1 Q CLK D RESET_B VDD GND SUB VBP
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B GND:B SUB:B VBP:I

* Clock inverter
MP_CKB CKB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_CKB_DIODE CKB CKB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_CKB_CLK CKB CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Reset inverter
MP_R R VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_R_DIODE R R GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_R_RESET R RESET_B GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Master AOI
MP_MB MB VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_MB_DIODE MB MB GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_MB_D0 MB D MA0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CKB0 MA0 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_D1 MB D MA1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CKB1 MA1 CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_M0 MB M MB0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CLK0 MB0 CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_M1 MB M MB1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CLK1 MB1 CLK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_DC0 MB D MC0 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_MC0 MC0 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_DC1 MB D MC1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_MC1 MC1 M GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Master inverter with reset
MP_M M VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_M_DIODE M M GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_M_MB M MB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_M_R M R GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* Slave AOI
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

* Slave inverter with reset, the output
MP_Q Q VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_Q_DIODE Q Q GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_Q_SB Q SB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_Q_R Q R GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

* VBP capacitor in the free PMOS band between the clock inverter's MP_SRC
* and the master AOI's. W is the PMOS finger limit, and L fills the span
* up to Act.b from both sources. The 2.16 um gap on the other side of the
* clock inverter is left empty, because with a second capacitor there the
* hold bench's operating point at ss, 1.08 V, -40 C does not converge.
MP_DCAP0 VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=4u ng=1
.ENDS
