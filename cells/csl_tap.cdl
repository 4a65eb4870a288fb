* csl_tap: ring closure, well and substrate ties, VBP decoupling
*
* MP_CAP is a PMOS capacitor from VBP to VDD, so VBP follows VDD when
* the supply bounces. It fills the four sites: W is the PMOS band's finger
* limit, and L stops where the gate's pSD would come closer than half of
* pSD.b to a cell side.
.SUBCKT csl_tap VDD GND SUB VBP
*.PININFO VDD:B GND:B SUB:B VBP:I
MP_CAP VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=1.01u ng=1
.ENDS
