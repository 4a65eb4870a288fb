* Mismatch parameters of a made-up kit
.param sg13g2_lv_nmos_delvto_mm  = 0.0050
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
