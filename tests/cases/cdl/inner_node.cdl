* Master AOI with RESET_B in series under all three branches
*
* The branches meet on X above the one RESET_B device, so X joins four
* fingers and the pull-down is no set of legs from MB to GND.
.SUBCKT csl_aoi_inner MB CLK CKB D M RESET_B VDD GND SUB VBP
MP_MB MB VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1.5u ng=3
MN_MB_DIODE MB MB GND SUB sg13_lv_nmos m=1 w=420n l=130n ng=1
MN_CKB MB CKB A SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_D A D X SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_CLK MB CLK B SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_M B M X SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_DC MB D C SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_MC C M X SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
MN_RESET X RESET_B GND SUB sg13_lv_nmos m=1 w=1.68u l=130n ng=1
.ENDS
