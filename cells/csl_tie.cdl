* csl_tie: CSL constants on HI and LO
*
* HI is a unit stage with no pull-down, so it sits at VOH. LO is a unit
* stage whose input device is held on by HI, so it sits at VOL of a stage
* driven by a like stage.
.SUBCKT csl_tie HI LO VDD GND SUB VBP
*.PININFO HI:O LO:O VDD:B GND:B SUB:B VBP:I

* High constant
MP_HI HI VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_HI_DIODE HI HI GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1

* Low constant
MP_LO LO VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MN_LO_DIODE LO LO GND SUB sg13_lv_nmos m=1 w=300n l=260n ng=1
MN_LO_HI LO HI GND SUB sg13_lv_nmos m=1 w=1.56u l=260n ng=1
.ENDS
