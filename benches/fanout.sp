* CSL stage delay into a fan-out of four: csl_inv_1 driven by a like stage

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Chain of five stages, each loading the next and three more like stages
vin in 0 pulse(0 {vdd} 2n 50p 50p 15n 30n)
x1 n1 in vdd 0 0 vbp csl_inv_1
x1l0 n1l0 n1 vdd 0 0 vbp csl_inv_1
x1l1 n1l1 n1 vdd 0 0 vbp csl_inv_1
x1l2 n1l2 n1 vdd 0 0 vbp csl_inv_1
x2 n2 n1 vdd 0 0 vbp csl_inv_1
x2l0 n2l0 n2 vdd 0 0 vbp csl_inv_1
x2l1 n2l1 n2 vdd 0 0 vbp csl_inv_1
x2l2 n2l2 n2 vdd 0 0 vbp csl_inv_1
x3 n3 n2 vdd 0 0 vbp csl_inv_1
x3l0 n3l0 n3 vdd 0 0 vbp csl_inv_1
x3l1 n3l1 n3 vdd 0 0 vbp csl_inv_1
x3l2 n3l2 n3 vdd 0 0 vbp csl_inv_1
x4 n4 n3 vdd 0 0 vbp csl_inv_1
x4l0 n4l0 n4 vdd 0 0 vbp csl_inv_1
x4l1 n4l1 n4 vdd 0 0 vbp csl_inv_1
x4l2 n4l2 n4 vdd 0 0 vbp csl_inv_1
x5 n5 n4 vdd 0 0 vbp csl_inv_1
x5l0 n5l0 n5 vdd 0 0 vbp csl_inv_1
x5l1 n5l1 n5 vdd 0 0 vbp csl_inv_1
x5l2 n5l2 n5 vdd 0 0 vbp csl_inv_1

.control
tran 2p 34n

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp)[0] > 0 & v(vbp)[0] < v(vdd)[0] & v(iref)[0] < v(vdd)[0]
  let bias_ok = 1
end
print bias_ok

* Thresholds at half of the stage's settled swing
meas tran voh find v(n3) at=1.9n
meas tran vol find v(n3) at=16.9n
let middle = (voh + vol) / 2
set middle = $&middle

* n2 rises and n3 falls after the first input edge, the reverse after the second
meas tran in_rise when v(n2)=$middle rise=1
meas tran out_fall when v(n3)=$middle fall=1
meas tran in_fall when v(n2)=$middle fall=1
meas tran out_rise when v(n3)=$middle rise=1
let tphl_ns = (out_fall - in_rise) * 1e9
let tplh_ns = (out_rise - in_fall) * 1e9
print tphl_ns tplh_ns
.endc
.end
