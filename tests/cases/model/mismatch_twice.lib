* Mismatch parameters with the NMOS value given twice
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_delvto_mm  = 0.0045
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
