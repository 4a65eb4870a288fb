* csl_bias: VBP from IREF
*
* MN_MIR copies IREF with K = 1 into MP_BIAS, which is sized exactly as a
* stage's MP_SRC, so every MP_SRC on VBP carries IREF. The NMOS pair is
* long (L 2 um, one 1.68 um finger, the NMOS band height), which keeps its
* output resistance high and puts VGS of MN_REF (0.50 V at tt, 27 C,
* 10 uA) at VBP (0.49 V). Both NMOS then see the same VDS, and MN_MIR
* carries IREF within 0.2% at tt. VBP follows the supply, so the copy moves
* by -5% at ss, 1.08 V, -40 C and by +3.5% at ff, 1.32 V, 125 C.
* MP_CAP decouples VBP to VDD in the PMOS band room left beside MP_BIAS.
.SUBCKT csl_bias IREF VDD GND SUB VBP
*.PININFO IREF:I VDD:B GND:B SUB:B VBP:O
MN_REF IREF IREF GND SUB sg13_lv_nmos m=1 w=1.68u l=2u ng=1
MN_MIR VBP IREF GND SUB sg13_lv_nmos m=1 w=1.68u l=2u ng=1
MP_BIAS VBP VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MP_CAP VDD VBP VDD VDD sg13_lv_pmos m=1 w=800n l=170n ng=1
.ENDS
