* csl_tap: the VBP to VDD capacitance it adds, beside its CDL's MP_CAP alone

* VBP at its working level, from csl_bias on a quiet supply
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}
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
op

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp) > 0 & v(vbp) < v(vdd) & v(iref) < v(vdd)
  let bias_ok = 1
end
print bias_ok

ac lin 1 1e8 1e8
let tap_ff = abs(imag(i(vtapvbp))) / (2 * 3.14159265 * 1e8) * 1e15
let device_ff = abs(imag(i(vdevvbp))) / (2 * 3.14159265 * 1e8) * 1e15
let tap_ratio = tap_ff / device_ff
print tap_ff device_ff tap_ratio
.endc
.end
