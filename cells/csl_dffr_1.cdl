* csl_dffr_1: rising-edge D flip-flop, asynchronous active-low reset
*
* Seven CSL stages: the clock inverter (CKB) on two unit currents, the
* true clock (CK) on one, the reset inverter (R), the master AOI (MB)
* with its inverter (M), and the slave AOI (SB) with its inverter (Q).
* Reset is the parallel branch on the two inverter stages,
* M = !(MB | R) and Q = !(SB | R), not RESET_B in series in the AOI
* stacks. In series every AOI stack is three devices deep, so each device
* grows to three times 1.56 um and each AOI to seven devices (21 fingers),
* with five input nets and a contacted inner node across it, which the
* four routing tracks over an AOI cannot carry. The parallel form keeps
* the AOI stacks at two and costs one more stage (one more MP_SRC).
*
* MB = !((CKB & D) | (CK & M) | (D & M))
* SB = !((CLK & M) | (CKB & Q) | (M & Q))
* D & M and M & Q are the consensus branches. M & Q conducts through the
* gap between CLK falling and CKB rising, and D & M through the gap
* between CKB falling and CK rising.
*
* Clock path: CLK drives CKB = !CLK and the slave's true-clock legs, so
* the pin is four 1.56 um gates, and Q rises two stages after CLK. CKB
* carries two unit currents into the four legs of the master's data and
* the slave's hold branches and into CK = !CKB, a unit stage that drives
* the master's hold legs. The two latches are open together only from
* CLK rising to CKB falling, as with one clock inverter.
*
* Every two-deep branch is two legs of 1.56 um devices, so each leg has
* half the beta of one 1.56 um device and the pair has its full beta.
* Against the 0.30 um diode this gives Gv = 5.2 for every network, and
* CKB's 3.12 um input against its 0.60 um diode the same. The legs'
* series nodes are kept apart, as in the layout.
.SUBCKT csl_dffr_1 Q CLK D RESET_B VDD GND SUB VBP
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B GND:B SUB:B VBP:I

* Clock inverter, two unit currents
MP_CKB CKB VBP VDD VDD sg13_lv_pmos m=2 w=1.6u l=1.5u ng=2
MN_CKB_DIODE CKB CKB GND SUB sg13_lv_nmos m=1 w=600n l=260n ng=1
MN_CKB_CLK CKB CLK GND SUB sg13_lv_nmos m=1 w=3.12u l=260n ng=2

* True clock of the master's hold legs
MP_CK CK VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_CK_DIODE CK CK GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_CK_CKB CK CKB GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1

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
MN_MB_CK0 MB0 CK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_M1 MB M MB1 SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
MN_MB_CK1 MB1 CK GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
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

* VBP capacitor in the widest free span of the PMOS band. W is the PMOS
* finger limit, and L fills the span up to Act.b from both sources. With
* the clock nets kept off the tracks beside VBP, the stages pack one site
* closer and the widest span holds 0.94 um. No second capacitor is drawn.
MP_DCAP0 VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=940n ng=1
.ENDS
