* csl_tap: the VBP to VDD capacitance it adds, beside its CDL's MP_CAP alone

* VBP at its working level, from csl_bias on a quiet supply
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
ecopy vbpc 0 vbp 0 1

* Extracted csl_tap on a supply that carries the AC, its VBP held by the copy
vtapsup vtap 0 dc {vdd} ac 1
vtapvbp vbpc vbptap 0
xtap vtap 0 0 vbptap csl_tap

* The CDL's device on a supply of its own, held the same way
vdevsup vdev 0 dc {vdd} ac 1
vdevvbp vbpc vbpdev 0
xcap vdev vbpdev vdev vdev sg13_lv_pmos w=0.8u l=1.01u ng=1

.control
ac lin 1 1e8 1e8
let tap_ff = abs(imag(i(vtapvbp))) / (2 * 3.14159265 * 1e8) * 1e15
let device_ff = abs(imag(i(vdevvbp))) / (2 * 3.14159265 * 1e8) * 1e15
let tap_ratio = tap_ff / device_ff
print tap_ff device_ff tap_ratio
.endc
.end
