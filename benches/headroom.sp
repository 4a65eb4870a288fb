* MP_SRC headroom of csl_inv_1: VDD current with Y forced to VOL and to VOH + 50 mV

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Chain held low at its input, for the levels of a stage driven by a like stage
vlow in 0 0
x1 n1 in vdd 0 0 vbp csl_inv_1
x2 n2 n1 vdd 0 0 vbp csl_inv_1
x3 n3 n2 vdd 0 0 vbp csl_inv_1
x4 n4 n3 vdd 0 0 vbp csl_inv_1
x5 n5 n4 vdd 0 0 vbp csl_inv_1

* Stage under test on its own supply, input low and output forced
vdut vddh 0 {vdd}
vforce y 0 0
xdut y 0 vddh 0 0 vbp csl_inv_1

.control
op

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp) > 0 & v(vbp) < v(vdd) & v(iref) < v(vdd)
  let bias_ok = 1
end
print bias_ok

let voh = v(n3)
let vol = v(n4)
print voh vol
set low = $&vol
let top = voh + 0.05
set top = $&top

* Sweep the forced output and read the source current at both levels
dc vforce 0 1 1m
let isrc = -i(vdut) * 1e6
meas dc i_vol_ua find isrc at=$low
meas dc i_voh_ua find isrc at=$top
let ratio_pct = 100 * i_voh_ua / i_vol_ua
print ratio_pct
.endc
.end
