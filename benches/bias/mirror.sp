* csl_bias mirror at tt, 27 C, 1.2 V

.lib cornerMOSlv.lib mos_tt
.include csl_bias.spice
.include unit.spice
.option temp=27

* Feed csl_bias from an ideal reference at the unit current
vdd vdd 0 1.2
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias

* Load VBP with one MP_SRC of csl_inv_1's size, its drain held by a source
vout out 0 0.31
.include source.spice

.control
op
let vbp_v = v(vbp)
print vbp_v

* Sweep the MP_SRC drain over VOL, the middle and VOH
dc vout 0.02 0.6 0.29
let isrc_ua = i(vout) * 1e6
let isrc_vol_ua = isrc_ua[0]
let isrc_mid_ua = isrc_ua[1]
let isrc_voh_ua = isrc_ua[2]
print isrc_vol_ua isrc_mid_ua isrc_voh_ua
.endc
.end
