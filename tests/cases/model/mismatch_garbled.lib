* Mismatch parameters with an unreadable NMOS value
.param sg13g2_lv_nmos_delvto_mm  = 0.00x39
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
