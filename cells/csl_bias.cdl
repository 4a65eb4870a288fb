* csl_bias: VBP from IREF
*
* MN_MIR copies IREF with K = 1 into MP_BIAS, which is sized exactly as a
* stage's MP_SRC, so every MP_SRC on VBP carries IREF (8 uA nominal). The
* NMOS pair is long (W 1.34 um, L 2 um), which keeps its output resistance
* high and puts VGS of MN_REF near VBP, so both NMOS see about the same
* VDS. VBP follows the supply, so the copy moves with VDD and corner.
* MP_CAP decouples VBP to VDD in the PMOS band room left beside MP_BIAS.
.SUBCKT csl_bias IREF VDD GND SUB VBP
*.PININFO IREF:I VDD:B GND:B SUB:B VBP:O
MN_REF IREF IREF GND SUB sg13_lv_nmos m=1 w=1.34u l=2u ng=1
MN_MIR VBP IREF GND SUB sg13_lv_nmos m=1 w=1.34u l=2u ng=1
MP_BIAS VBP VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
MP_CAP VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=170n ng=1
.ENDS
