* csl_bias: the unit MP_SRC current against IREF, and VBP after power-up

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Inputs at the levels of a stage driven by a like stage
vlow in 0 0
x1 n1 in vdd 0 0 vbp csl_inv_1
x2 n2 n1 vdd 0 0 vbp csl_inv_1

* Stages under test on their own supplies, one with its output low and one high
vlowsup vlo 0 {vdd}
xlow ylow n1 vlo 0 0 vbp csl_inv_1
vhighsup vhi 0 {vdd}
xhigh yhigh n2 vhi 0 0 vbp csl_inv_1

* Power-up: VDD and IREF ramp together over 100 ns, and VBP carries the
* gates of 64 stages and one csl_tap
vramp vup 0 pwl(0 0 100n {vdd})
iramp vup irefup pwl(0 0 100n {iunit})
xbiasup irefup vup 0 0 vbpup csl_bias
xtapup vup 0 0 vbpup csl_tap
xinup yup 0 vup 0 0 vbpup csl_inv_1 m=64

* The unit current, readable in the control section
vunit unit 0 {iunit}

.control
op

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp) > 0 & v(vbp) < v(vdd) & v(iref) < v(vdd)
  let bias_ok = 1
end
print bias_ok

let k_low = -i(vlowsup) / v(unit)
let k_high = -i(vhighsup) / v(unit)
let vol = v(ylow)
let voh = v(yhigh)
print vol voh k_low k_high
let vbp_final = v(vbp)
set final = $&vbp_final

* Settled once VBP stays within 1 mV of the unloaded bias. A VBP still
* off at the end prints the whole time after the ramp, which fails the row.
tran 1n 3u
let off = abs(v(vbpup) - $final)
meas tran off_end find off at=3u
meas tran last_off when off=1m cross=LAST
let settle_ns = (last_off - 100n) * 1e9
if off_end > 1m
  let settle_ns = 2900
end
print settle_ns
.endc
.end
