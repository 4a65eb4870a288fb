* CSL tie levels beside those of a stage driven by a like stage

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Tie cell, each output loading one like stage
xtie hi lo vdd 0 0 vbp csl_tie
xhi_load hi_out hi vdd 0 0 vbp csl_inv_1
xlo_load lo_out lo vdd 0 0 vbp csl_inv_1

* Chain held low at its input: n3 is a high output and n4 a low one
vlow in 0 0
x1 n1 in vdd 0 0 vbp csl_inv_1
x2 n2 n1 vdd 0 0 vbp csl_inv_1
x3 n3 n2 vdd 0 0 vbp csl_inv_1
x4 n4 n3 vdd 0 0 vbp csl_inv_1
x5 n5 n4 vdd 0 0 vbp csl_inv_1

* Transfer curve of a stage that loads a like stage
vsweep a 0 0
xdut y a vdd 0 0 vbp csl_inv_1
xload z y vdd 0 0 vbp csl_inv_1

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
let tie_hi = v(hi)
let tie_lo = v(lo)
let hi_over_voh = tie_hi - voh
let lo_under_vol = vol - tie_lo
print voh vol tie_hi tie_lo hi_over_voh lo_under_vol
set high = $&tie_hi
set low = $&tie_lo

* Margins against the unity-gain points of the receiving stage
dc vsweep 0 1 1m
let gain = deriv(v(y))
meas dc vil when gain=-1 cross=1
meas dc vih when gain=-1 cross=2
let nm_h = $high - vih
let nm_l = vil - $low
print vil vih nm_h nm_l
.endc
.end
