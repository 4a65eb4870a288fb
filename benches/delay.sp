* CSL stage delay: csl_inv_1 driven by a like stage and loading one

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Chain from a rail-driven first stage: n3 is driven by n2 and loads x4
vin in 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)
x1 n1 in vdd 0 0 vbp csl_inv_1
x2 n2 n1 vdd 0 0 vbp csl_inv_1
x3 n3 n2 vdd 0 0 vbp csl_inv_1
x4 n4 n3 vdd 0 0 vbp csl_inv_1
x5 n5 n4 vdd 0 0 vbp csl_inv_1

* Test current into n3 for its capacitance, zero outside the AC run
iprobe 0 n3 dc 0 ac 1

.control
tran 2p 24n

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp)[0] > 0 & v(vbp)[0] < v(vdd)[0] & v(iref)[0] < v(vdd)[0]
  let bias_ok = 1
end
print bias_ok

* Thresholds at half of the stage's settled swing
meas tran voh find v(n3) at=1.9n
meas tran vol find v(n3) at=11.9n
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

* Capacitance at n3 while it is high, the load that the model takes
ac lin 1 1e9 1e9
let node_ff = imag(1 / v(n3)) / (2 * 3.14159265 * 1e9) * 1e15
print node_ff
.endc
.end
